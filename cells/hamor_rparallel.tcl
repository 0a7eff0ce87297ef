set resistors [hamor::place resistor_array {resistors 3 segments 2 grouping parallel width 1.0 length 4.0 dummies 2 order ABCCBA track_width 0.5} 0 0]

hamor::resistor_array_pins $resistors
