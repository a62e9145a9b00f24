# Design file of the double-tail cell with a release chain of no device
[device.clock_n]
w_finger = 0.42
fingers = 1
[device.clock_p]
w_finger = 0.84
fingers = 1
[device.tail]
w_finger = 2.0
fingers = 2
[device.input_p]
w_finger = 8.0
fingers = 16
[device.input_n]
w_finger = 8.0
fingers = 16
[device.reset]
w_finger = 1.0
fingers = 1
[device.latch_tail]
w_finger = 4.0
fingers = 2
[device.latch_p]
w_finger = 2.0
fingers = 4
[device.latch_n]
w_finger = 1.0
fingers = 1
[device.release]
w_finger = 4.0
fingers = 8
series = 0
[device.inverter_n]
w_finger = 0.42
fingers = 1
[device.inverter_p]
w_finger = 0.84
fingers = 1
[device.buffer_n]
w_finger = 0.5
fingers = 1
[device.buffer_p]
w_finger = 1.0
fingers = 1
