* ==============================================================================
* muscat.sp     MUSCAT slicer with its sequencer in d_cosim
* ==============================================================================

.include spice/muscat_analog.sp
.include spice/muscat_sequencer.sp
