# every size differs from the committed file and between devices

[unit.ms]
w = 24.0
l = 6.0
segments = 2
fingers = 5

[unit.mc]
w = 12.6
l = 0.5
fingers = 3

[unit.swapper]
w = 8.4
l = 0.15
fingers = 2
