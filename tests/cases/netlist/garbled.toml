[device.tail
w_finger = = 2
