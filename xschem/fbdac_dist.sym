v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IREF dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=VBN dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VBC dir=inout}
T {IREF} -75 -26 0 0 0.2 0.2 {}
T {VBN} 75 -26 0 1 0.2 0.2 {}
T {VBC} 75 -6 0 1 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {}
T {VSS} 0 44 0 0 0.2 0.2 {}
T {@symname} -80 -105 0 0 0.25 0.25 {}
T {@name} 80 -105 0 1 0.25 0.25 {}
