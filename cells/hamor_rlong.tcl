set resistors [hamor::place resistor_array {resistors 2 segments 6 grouping series width 1.0 length 20 spacing 0.8 track_width 0.4} 0 0]

hamor::resistor_array_pins $resistors
