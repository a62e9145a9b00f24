# Design file without a tail entry

[device.input_p]
w_finger = 4.0
fingers = 4

[device.input_n]
w_finger = 4.0
fingers = 4
