# a section header cut short

[reference.p1]
w = 20.0
l = 10
fingers = 4

[reference.p2
w = 20.0
l = 10
fingers = 4
