# finger count of NCAS written as text

[reference.p1]
w = 20.0
l = 10
fingers = 4

[reference.p2]
w = 20.0
l = 10
fingers = 4

[reference.p1c]
w = 20.0
l = 3
fingers = 4

[reference.p2c]
w = 20.0
l = 3
fingers = 4

[reference.n1]
w = 20.0
l = 10
fingers = 4

[reference.n2]
w = 160.0
l = 10
fingers = 32

[reference.n1c]
w = 20.0
l = 10
fingers = 4

[reference.n2c]
w = 160.0
l = 10
fingers = 32

[reference.pcb]
w = 20.0
l = 10
fingers = 4

[reference.ncb]
w = 5.0
l = 10
fingers = 1

[reference.ncp]
w = 10.0
l = 10
fingers = 2

[reference.pcp]
w = 5.0
l = 3
fingers = 1

[reference.pullup]
w = 0.15
l = 40
fingers = 1

[reference.sense]
w = 20.0
l = 10
fingers = 4

[reference.start]
w = 5.0
l = 1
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
w = 20.0
l = 10
fingers = 4

[reference.nmc]
w = 20.0
l = 10
fingers = 4

[reference.nm]
w = 20.0
l = 10
fingers = 4

[reference.nop]
w = 120.0
l = 10
fingers = 24

[reference.noc]
w = 75.0
l = 10
fingers = 15

[reference.ncas]
w = 40.0
l = 1
fingers = "8"

[reference.nr]
w = 5.0
l = 3
fingers = 1

[reference.pr]
w = 5.0
l = 10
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
l = 131.01

[reference.r2]
w = 0.5
l = 391.979

[reference.r1_0]
w = 0.5
l = 0.677

[reference.r2_0]
w = 0.5
l = 1.963

[reference.r1_1]
w = 0.5
l = 1.294

[reference.r2_1]
w = 0.5
l = 3.808

[reference.r1_2]
w = 0.5
l = 2.529

[reference.r2_2]
w = 0.5
l = 7.499

[reference.r1_3]
w = 0.5
l = 5.0

[reference.r2_3]
w = 0.5
l = 14.879

[reference.r1_4]
w = 0.5
l = 9.94

[reference.r2_4]
w = 0.5
l = 29.641

[reference.r1_5]
w = 0.5
l = 19.821

[reference.r2_5]
w = 0.5
l = 59.163

[reference.r1_6]
w = 0.5
l = 39.583

[reference.r2_6]
w = 0.5
l = 118.208

[reference.rcb]
w = 0.5
l = 393.58

[reference.rcp]
w = 0.5
l = 846.514
