# Keep every amrail instance of the netlist as written (no resizing, no buffer removal), so
# that each amrail cell reaches the final layout.
#   POST_SYNTH_TCL: set dont_touch.
#   PRE_PDN_TCL:    clear it (global_connect skips dont_touch instances: their supply pins
#                   would stay unconnected).
#   POST_PDN_TCL:   set it again for placement, CTS and routing repairs.
proc amrail_dont_touch { on } {
  set insts [get_cells -filter "ref_name =~ amrail__*" *]
  if { [llength $insts] == 0 } {
    error "amrail block: no amrail__* instances in the netlist"
  }
  if { $on } {
    set_dont_touch $insts
  } else {
    unset_dont_touch $insts
  }
  puts "amrail block: dont_touch $on on [llength $insts] amrail instances"
}
