# four master fingers for six unit segments

[unit.ms]
w = 30.0
l = 7.2
segments = 6
fingers = 1

[unit.mc]
w = 20.0
l = 0.8
fingers = 4

[unit.swapper]
w = 30.0
l = 0.13
fingers = 6

[mirror]
reference_ua = 10.0
finger_ua = 2.5
reference_fingers = 4
master_fingers = 8
loop_fingers = 1
vbc_fingers = 4

[master.ms]
w = 20.0
l = 7.2
fingers = 4

[master.mc]
w = 20.0
l = 0.8
fingers = 4

[vbc.diode]
w = 5.0
l = 2.44
fingers = 1

[vbc.source]
w = 5.0
l = 7.2
fingers = 1

[mirror.source]
w = 5.0
l = 2.05
fingers = 1

[mirror.cascode]
w = 5.0
l = 0.48
fingers = 1

[mirror.bias]
w = 5.0
l = 6.52
fingers = 1

[mirror.sink]
w = 5.0
l = 7.2
fingers = 1

[loop.pair]
w = 5.0
l = 4.37
fingers = 1

[loop.load]
w = 5.0
l = 3.49
fingers = 1

[loop.mirror]
w = 5.0
l = 7.65
fingers = 1

[loop.tail]
w = 5.0
l = 6.37
fingers = 1

[loop.tail_diode]
w = 5.0
l = 6.37
fingers = 1

[reference.pullup]
w = 0.15
l = 40.0
fingers = 1

[reference.start]
w = 5.0
l = 1.5
fingers = 1

[vmid]
w = 0.5
l = 472.34

[loop.degeneration]
w = 0.5
l = 393.83

[loop.miller]
w = 40.0
l = 10.0
fingers = 8

[loop.miller_bias]
w = 0.5
l = 393.57
