# hs_adder8 is combinational, and ORFS synthesis needs no clock: it copies this file beside the
# netlist (1_synth.sdc) and reads it into OpenROAD, and takes a clock period from it only to pass
# to ABC as -D; with none here, ABC runs the platform's script without -D.  No virtual clock, so
# nothing here constrains the synthesis.  The delay of the report is measured apart, with
# OpenSTA, inputs arriving at 0 (amrail.block.hs_adder.sta_delay).
