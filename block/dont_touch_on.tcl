source [file join [file dirname [info script]] dont_touch.tcl]
amrail_dont_touch 1
