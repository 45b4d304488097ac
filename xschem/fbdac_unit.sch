v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 180 -300 180 -270 {
lab=OUTP}
N 380 -300 380 -270 {
lab=OUTN}
N 100 -240 140 -240 {
lab=D}
N 300 -240 340 -240 {
lab=DB}
N 580 -300 580 -270 {
lab=OUTQP}
N 780 -300 780 -270 {
lab=OUTQN}
N 500 -240 540 -240 {
lab=DQ}
N 700 -240 740 -240 {
lab=DQB}
N 180 -210 180 -180 {
lab=C}
N 180 -180 280 -180 {
lab=C}
N 280 -180 380 -180 {
lab=C}
N 380 -210 380 -180 {
lab=C}
N 380 -180 580 -180 {
lab=C}
N 580 -210 580 -180 {
lab=C}
N 580 -180 780 -180 {
lab=C}
N 780 -210 780 -180 {
lab=C}
N 280 -180 280 -150 {
lab=C}
N 200 -120 240 -120 {
lab=VBC}
N 280 -90 280 -30 {
lab=S}
N 200 0 240 0 {
lab=VBN}
N 280 30 280 60 {
lab=VSS}
C {iopin.sym} 180 -300 3 0 {name=p1 lab=OUTP}
C {iopin.sym} 380 -300 3 0 {name=p2 lab=OUTN}
C {iopin.sym} 580 -300 3 0 {name=p3 lab=OUTQP}
C {iopin.sym} 780 -300 3 0 {name=p4 lab=OUTQN}
C {ipin.sym} 100 -240 0 0 {name=p5 lab=D}
C {ipin.sym} 300 -240 0 0 {name=p6 lab=DB}
C {ipin.sym} 500 -240 0 0 {name=p7 lab=DQ}
C {ipin.sym} 700 -240 0 0 {name=p8 lab=DQB}
C {ipin.sym} 200 0 0 0 {name=p9 lab=VBN}
C {ipin.sym} 200 -120 0 0 {name=p10 lab=VBC}
C {iopin.sym} 280 60 1 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -240 0 0 {name=MP
l=0.13u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -240 0 0 {name=MN
l=0.13u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -240 0 0 {name=MQP
l=0.13u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -240 0 0 {name=MQN
l=0.13u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -120 0 0 {name=MC
l=0.8u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MS
l=7.2u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -240 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -240 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -120 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -180 0 1 {name=l5 sig_type=std_logic lab=C}
C {lab_pin.sym} 280 -60 0 1 {name=l6 sig_type=std_logic lab=S}
C {lab_pin.sym} 580 -240 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 -240 0 1 {name=l8 sig_type=std_logic lab=VSS}
