# Droop comparator sizes, sky130
# The equation start of the sizing on sky130, written by DroopComparator.write_design for the tests.
# Widths are per finger in um, at the kit table's length. A part of several in series is one
# finger made of that many devices.

[device.tail_1]
w_finger = 0.545
fingers = 1
series = 3

[device.input_p]
w_finger = 7.830
fingers = 18
series = 1

[device.input_n]
w_finger = 7.830
fingers = 18
series = 1

[device.load_1]
w_finger = 2.425
fingers = 1
series = 9

[device.tail_2]
w_finger = 0.475
fingers = 1
series = 7

[device.input_2]
w_finger = 7.650
fingers = 3
series = 1

[device.load_2]
w_finger = 0.505
fingers = 1
series = 5

[device.tail_3]
w_finger = 0.455
fingers = 1
series = 10

[device.input_3]
w_finger = 0.625
fingers = 1
series = 1

[device.mirror]
w_finger = 1.050
fingers = 1
series = 1

[device.sink]
w_finger = 0.455
fingers = 1
series = 10

[device.source]
w_finger = 1.050
fingers = 2
series = 1

[device.inverter_n_1]
w_finger = 0.500
fingers = 1
series = 1

[device.inverter_p_1]
w_finger = 1.000
fingers = 1
series = 1

[device.inverter_n_2]
w_finger = 2.000
fingers = 1
series = 1

[device.inverter_p_2]
w_finger = 4.000
fingers = 1
series = 1
