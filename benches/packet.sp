* MUSCAT PRBS-7 packet after acquisition
* ==============================================================================
* packet.sp     127-bit PRBS-7 packet decoded after acquisition
* ==============================================================================

.param ibg=1u
.include spice/muscat.sp
.include benches/packet.inc
.end
