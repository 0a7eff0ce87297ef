source [file join [file dirname [info script]] hamor_vco_params.tcl]
set tail [hamor::place resistor_array $hamor::vco::tail 0 0]

hamor::resistor_array_pins $tail
