# Design file of the single-tail cell that the double-tail latch replaced, without its clock inverter

[device.tail]
w_finger = 0.890
fingers = 1

[device.input_p]
w_finger = 5.055
fingers = 8

[device.input_n]
w_finger = 5.055
fingers = 8

[device.latch_n]
w_finger = 0.825
fingers = 2

[device.latch_p]
w_finger = 0.895
fingers = 1

[device.reset]
w_finger = 1.740
fingers = 1

[device.buffer_n]
w_finger = 1.000
fingers = 1

[device.buffer_p]
w_finger = 2.000
fingers = 1
