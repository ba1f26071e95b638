* MUSCAT PRBS-7 packet on the extracted macro
* ==============================================================================
* macro_packet.sp     127-bit PRBS-7 packet on the drawn macro
* ==============================================================================

* signoff supplies muscat_analog as extracted, so only the sequencer around
* it is included here.
.param ibg=1u
.include spice/muscat_sequencer.sp
.include benches/packet.inc
.end
