source [file join [file dirname [info script]] hamor_vco_params.tcl]
set pair [hamor::place pair $hamor::vco::pair 0 0]

hamor::pair_pins $pair well
