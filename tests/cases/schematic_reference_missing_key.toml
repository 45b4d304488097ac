# a trim segment of r2 without a length

[reference.p1]
w = 20.0
l = 10.0
fingers = 4

[reference.p2]
w = 20.0
l = 10.0
fingers = 4

[reference.p1c]
w = 20.0
l = 3.0
fingers = 4

[reference.p2c]
w = 20.0
l = 3.0
fingers = 4

[reference.n1]
w = 40.0
l = 5.5
fingers = 8

[reference.n2]
w = 320.0
l = 5.5
fingers = 64

[reference.n1c]
w = 40.0
l = 10.0
fingers = 8

[reference.n2c]
w = 320.0
l = 10.0
fingers = 64

[reference.pcb]
w = 20.0
l = 10.0
fingers = 4

[reference.ncb]
w = 5.0
l = 10.0
fingers = 1

[reference.ncp]
w = 20.0
l = 5.5
fingers = 4

[reference.pcp]
w = 5.0
l = 3.0
fingers = 1

[reference.q]
w = 40.0
l = 1.5
fingers = 8

[reference.mf]
w = 80.0
l = 1.5
fingers = 16

[reference.nd]
w = 40.0
l = 10.0
fingers = 8

[reference.nmc]
w = 40.0
l = 10.0
fingers = 8

[reference.nm]
w = 40.0
l = 10.0
fingers = 8

[reference.nop]
w = 240.0
l = 5.5
fingers = 48

[reference.noc]
w = 150.0
l = 10.0
fingers = 30

[reference.ncas]
w = 40.0
l = 1.5
fingers = 8

[reference.nr]
w = 5.0
l = 3.0
fingers = 1

[reference.pr]
w = 5.0
l = 10.0
fingers = 1

[reference.pullup]
w = 0.15
l = 40.0
fingers = 1

[reference.sense]
w = 20.0
l = 10.0
fingers = 4

[reference.start]
w = 5.0
l = 1.5
fingers = 1

[reference.switch1]
w = 40.0
l = 0.13
fingers = 8

[reference.switch2]
w = 40.0
l = 0.13
fingers = 8

[reference.inverter_p]
w = 1.0
l = 0.13
fingers = 1

[reference.inverter_n]
w = 0.5
l = 0.13
fingers = 1

[reference.r1]
w = 0.5
l = 147.885

[reference.r2]
w = 0.5
l = 328.195

[reference.r1_0]
w = 0.5
l = 0.355

[reference.r1_1]
w = 0.5
l = 0.955

[reference.r1_2]
w = 0.5
l = 2.155

[reference.r1_3]
w = 0.5
l = 4.555

[reference.r1_4]
w = 0.5
l = 9.355

[reference.r1_5]
w = 0.5
l = 18.955

[reference.r1_6]
w = 0.5
l = 38.155

[reference.r2_0]
w = 0.5
l = 1.155

[reference.r2_1]
w = 0.5
l = 2.485

[reference.r2_2]
w = 0.5
l = 5.15

[reference.r2_3]
w = 0.5

[reference.r2_4]
w = 0.5
l = 21.12

[reference.r2_5]
w = 0.5
l = 42.42

[reference.r2_6]
w = 0.5
l = 85.015

[reference.rcb]
w = 0.5
l = 437.155

[reference.rcp]
w = 0.5
l = 909.425
