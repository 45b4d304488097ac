v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The placement is written by xschem/draw.py and the sizes by python -m gotbias.schematic annotate.} -480 -1400 0 0 0.4 0.4 {}
N -40 -1000 -60 -1000 {
lab=b}
N -40 -900 -60 -900 {
lab=vcp}
N -40 -800 -60 -800 {
lab=vcn}
N -40 -700 -60 -700 {
lab=a}
N 0 -970 0 -950 {
lab=p1d}
N 0 -950 0 -930 {
lab=p1d}
N 0 -870 0 -850 {
lab=a}
N 0 -850 0 -830 {
lab=a}
N 0 -770 0 -750 {
lab=a1}
N 0 -750 0 -730 {
lab=a1}
N 0 -1030 0 -1050 {
lab=VDD}
N 0 -670 0 -650 {
lab=VSS}
N 200 -1000 180 -1000 {
lab=b}
N 200 -900 180 -900 {
lab=vcp}
N 200 -800 180 -800 {
lab=vcn}
N 200 -700 180 -700 {
lab=a}
N 240 -970 240 -950 {
lab=p2d}
N 240 -950 240 -930 {
lab=p2d}
N 240 -870 240 -850 {
lab=b}
N 240 -850 240 -830 {
lab=b}
N 240 -770 240 -750 {
lab=a2}
N 240 -750 240 -730 {
lab=a2}
N 240 -670 240 -650 {
lab=r1t}
N 240 -650 240 -630 {
lab=r1t}
N 240 -570 240 -550 {
lab=r1c0}
N 240 -550 240 -530 {
lab=r1c0}
N 240 -470 240 -450 {
lab=r1c1}
N 240 -450 240 -430 {
lab=r1c1}
N 240 -370 240 -350 {
lab=r1c2}
N 240 -350 240 -330 {
lab=r1c2}
N 240 -270 240 -250 {
lab=r1c3}
N 240 -250 240 -230 {
lab=r1c3}
N 240 -170 240 -150 {
lab=r1c4}
N 240 -150 240 -130 {
lab=r1c4}
N 240 -70 240 -50 {
lab=r1c5}
N 240 -50 240 -30 {
lab=r1c5}
N 240 30 240 50 {
lab=r1c6}
N 240 50 240 70 {
lab=r1c6}
N 240 -1030 240 -1050 {
lab=VDD}
N 240 130 240 150 {
lab=VSS}
N 480 -500 500 -500 {
lab=T6}
N 480 -400 500 -400 {
lab=T5}
N 480 -300 500 -300 {
lab=T4}
N 480 -200 500 -200 {
lab=T3}
N 480 -100 500 -100 {
lab=T2}
N 480 0 500 0 {
lab=T1}
N 480 100 500 100 {
lab=T0}
N 440 -470 440 -450 {
lab=r1c1}
N 440 -450 440 -430 {
lab=r1c1}
N 440 -370 440 -350 {
lab=r1c2}
N 440 -350 440 -330 {
lab=r1c2}
N 440 -270 440 -250 {
lab=r1c3}
N 440 -250 440 -230 {
lab=r1c3}
N 440 -170 440 -150 {
lab=r1c4}
N 440 -150 440 -130 {
lab=r1c4}
N 440 -70 440 -50 {
lab=r1c5}
N 440 -50 440 -30 {
lab=r1c5}
N 440 30 440 50 {
lab=r1c6}
N 440 50 440 70 {
lab=r1c6}
N 440 -530 440 -550 {
lab=r1c0}
N 440 130 440 150 {
lab=VSS}
N 240 -550 440 -550 {
lab=r1c0}
N 240 -450 440 -450 {
lab=r1c1}
N 240 -350 440 -350 {
lab=r1c2}
N 240 -250 440 -250 {
lab=r1c3}
N 240 -150 440 -150 {
lab=r1c4}
N 240 -50 440 -50 {
lab=r1c5}
N 240 50 440 50 {
lab=r1c6}
N 680 -1000 660 -1000 {
lab=b}
N 680 -900 660 -900 {
lab=vcn}
N 720 -970 720 -950 {
lab=vcn}
N 720 -950 720 -930 {
lab=vcn}
N 720 -870 720 -850 {
lab=cbr}
N 720 -850 720 -830 {
lab=cbr}
N 720 -1030 720 -1050 {
lab=VDD}
N 720 -770 720 -750 {
lab=VSS}
N 920 -900 900 -900 {
lab=vcp}
N 920 -800 900 -800 {
lab=a}
N 960 -970 960 -950 {
lab=cpr}
N 960 -950 960 -930 {
lab=cpr}
N 960 -870 960 -850 {
lab=vcp}
N 960 -850 960 -830 {
lab=vcp}
N 960 -1030 960 -1050 {
lab=VDD}
N 960 -770 960 -750 {
lab=VSS}
N 680 -500 660 -500 {
lab=VSS}
N 680 -400 660 -400 {
lab=a}
N 720 -470 720 -450 {
lab=w1}
N 720 -450 720 -430 {
lab=w1}
N 720 -530 720 -550 {
lab=VDD}
N 720 -370 720 -350 {
lab=VSS}
N 920 -500 900 -500 {
lab=w1}
N 960 -530 960 -550 {
lab=b}
N 960 -470 960 -450 {
lab=a}
N 1400 -200 1380 -200 {
lab=d}
N 1400 -100 1380 -100 {
lab=e}
N 1440 -970 1440 -950 {
lab=r2c1}
N 1440 -950 1440 -930 {
lab=r2c1}
N 1440 -870 1440 -850 {
lab=r2c2}
N 1440 -850 1440 -830 {
lab=r2c2}
N 1440 -770 1440 -750 {
lab=r2c3}
N 1440 -750 1440 -730 {
lab=r2c3}
N 1440 -670 1440 -650 {
lab=r2c4}
N 1440 -650 1440 -630 {
lab=r2c4}
N 1440 -570 1440 -550 {
lab=r2c5}
N 1440 -550 1440 -530 {
lab=r2c5}
N 1440 -470 1440 -450 {
lab=r2c6}
N 1440 -450 1440 -430 {
lab=r2c6}
N 1440 -370 1440 -350 {
lab=r2c7}
N 1440 -350 1440 -330 {
lab=r2c7}
N 1440 -270 1440 -250 {
lab=c}
N 1440 -250 1440 -230 {
lab=c}
N 1440 -170 1440 -150 {
lab=e}
N 1440 -150 1440 -130 {
lab=e}
N 1440 -1030 1440 -1050 {
lab=VDD}
N 1440 -70 1440 -50 {
lab=VSS}
N 1680 -1000 1700 -1000 {
lab=TB6}
N 1680 -900 1700 -900 {
lab=TB5}
N 1680 -800 1700 -800 {
lab=TB4}
N 1680 -700 1700 -700 {
lab=TB3}
N 1680 -600 1700 -600 {
lab=TB2}
N 1680 -500 1700 -500 {
lab=TB1}
N 1680 -400 1700 -400 {
lab=TB0}
N 1640 -970 1640 -950 {
lab=r2c1}
N 1640 -950 1640 -930 {
lab=r2c1}
N 1640 -870 1640 -850 {
lab=r2c2}
N 1640 -850 1640 -830 {
lab=r2c2}
N 1640 -770 1640 -750 {
lab=r2c3}
N 1640 -750 1640 -730 {
lab=r2c3}
N 1640 -670 1640 -650 {
lab=r2c4}
N 1640 -650 1640 -630 {
lab=r2c4}
N 1640 -570 1640 -550 {
lab=r2c5}
N 1640 -550 1640 -530 {
lab=r2c5}
N 1640 -470 1640 -450 {
lab=r2c6}
N 1640 -450 1640 -430 {
lab=r2c6}
N 1640 -1030 1640 -1050 {
lab=VDD}
N 1640 -370 1640 -350 {
lab=r2c7}
N 1440 -950 1640 -950 {
lab=r2c1}
N 1440 -850 1640 -850 {
lab=r2c2}
N 1440 -750 1640 -750 {
lab=r2c3}
N 1440 -650 1640 -650 {
lab=r2c4}
N 1440 -550 1640 -550 {
lab=r2c5}
N 1440 -450 1640 -450 {
lab=r2c6}
N 1440 -350 1640 -350 {
lab=r2c7}
N 1160 -1000 1140 -1000 {
lab=c}
N 1160 -900 1140 -900 {
lab=vcn}
N 1160 -800 1140 -800 {
lab=e}
N 1200 -970 1200 -950 {
lab=d}
N 1200 -950 1200 -930 {
lab=d}
N 1200 -870 1200 -850 {
lab=dm}
N 1200 -850 1200 -830 {
lab=dm}
N 1200 -1030 1200 -1050 {
lab=VDD}
N 1200 -770 1200 -750 {
lab=VSS}
N 1160 100 1140 100 {
lab=T0}
N 1160 200 1140 200 {
lab=T0}
N 1200 130 1200 150 {
lab=TB0}
N 1200 150 1200 170 {
lab=TB0}
N 1200 70 1200 50 {
lab=VDD}
N 1200 230 1200 250 {
lab=VSS}
N 1400 100 1380 100 {
lab=T1}
N 1400 200 1380 200 {
lab=T1}
N 1440 130 1440 150 {
lab=TB1}
N 1440 150 1440 170 {
lab=TB1}
N 1440 70 1440 50 {
lab=VDD}
N 1440 230 1440 250 {
lab=VSS}
N 1640 100 1620 100 {
lab=T2}
N 1640 200 1620 200 {
lab=T2}
N 1680 130 1680 150 {
lab=TB2}
N 1680 150 1680 170 {
lab=TB2}
N 1680 70 1680 50 {
lab=VDD}
N 1680 230 1680 250 {
lab=VSS}
N 1880 100 1860 100 {
lab=T3}
N 1880 200 1860 200 {
lab=T3}
N 1920 130 1920 150 {
lab=TB3}
N 1920 150 1920 170 {
lab=TB3}
N 1920 70 1920 50 {
lab=VDD}
N 1920 230 1920 250 {
lab=VSS}
N 2120 100 2100 100 {
lab=T4}
N 2120 200 2100 200 {
lab=T4}
N 2160 130 2160 150 {
lab=TB4}
N 2160 150 2160 170 {
lab=TB4}
N 2160 70 2160 50 {
lab=VDD}
N 2160 230 2160 250 {
lab=VSS}
N 2360 100 2340 100 {
lab=T5}
N 2360 200 2340 200 {
lab=T5}
N 2400 130 2400 150 {
lab=TB5}
N 2400 150 2400 170 {
lab=TB5}
N 2400 70 2400 50 {
lab=VDD}
N 2400 230 2400 250 {
lab=VSS}
N 2600 100 2580 100 {
lab=T6}
N 2600 200 2580 200 {
lab=T6}
N 2640 130 2640 150 {
lab=TB6}
N 2640 150 2640 170 {
lab=TB6}
N 2640 70 2640 50 {
lab=VDD}
N 2640 230 2640 250 {
lab=VSS}
N 1920 -1000 1900 -1000 {
lab=VSS}
N 1920 -900 1900 -900 {
lab=e}
N 1960 -970 1960 -950 {
lab=w2}
N 1960 -950 1960 -930 {
lab=w2}
N 1960 -1030 1960 -1050 {
lab=VDD}
N 1960 -870 1960 -850 {
lab=VSS}
N 2160 -1000 2140 -1000 {
lab=w2}
N 2200 -1030 2200 -1050 {
lab=d}
N 2200 -970 2200 -950 {
lab=e}
N 1920 -600 1900 -600 {
lab=b}
N 1920 -500 1900 -500 {
lab=om}
N 1960 -570 1960 -550 {
lab=rg}
N 1960 -550 1960 -530 {
lab=rg}
N 1960 -630 1960 -650 {
lab=VDD}
N 1960 -470 1960 -450 {
lab=VSS}
N 2160 -600 2140 -600 {
lab=rg}
N 2160 -500 2140 -500 {
lab=a}
N 2200 -570 2200 -550 {
lab=om}
N 2200 -550 2200 -530 {
lab=om}
N 2200 -630 2200 -650 {
lab=IREF}
N 2200 -470 2200 -450 {
lab=VSS}
N 2400 -500 2380 -500 {
lab=e}
N 2440 -530 2440 -550 {
lab=om}
N 2440 -470 2440 -450 {
lab=VSS}
C {iopin.sym} -400 -1300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -1280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -1260 0 0 {name=p3 lab=IREF}
C {ipin.sym} -480 -1240 0 0 {name=p4 lab=T0}
C {ipin.sym} -480 -1220 0 0 {name=p5 lab=T1}
C {ipin.sym} -480 -1200 0 0 {name=p6 lab=T2}
C {ipin.sym} -480 -1180 0 0 {name=p7 lab=T3}
C {ipin.sym} -480 -1160 0 0 {name=p8 lab=T4}
C {ipin.sym} -480 -1140 0 0 {name=p9 lab=T5}
C {ipin.sym} -480 -1120 0 0 {name=p10 lab=T6}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -1000 0 0 {name=P1
l=10u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -900 0 0 {name=P1C
l=3u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -800 0 0 {name=N1C
l=10u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -700 0 0 {name=N1
l=10u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -1000 0 0 {name=P2
l=10u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -900 0 0 {name=P2C
l=3u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -800 0 0 {name=N2C
l=10u
w=240u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -700 0 0 {name=N2
l=10u
w=240u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 240 -600 0 0 {name=R1F
w=0.5e-6
l=140.675e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 240 -500 0 0 {name=R1S6
w=0.5e-6
l=36.525e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 240 -400 0 0 {name=R1S5
w=0.5e-6
l=18.14e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 240 -300 0 0 {name=R1S4
w=0.5e-6
l=8.95e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 240 -200 0 0 {name=R1S3
w=0.5e-6
l=4.35e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 240 -100 0 0 {name=R1S2
w=0.5e-6
l=2.055e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R1S1
w=0.5e-6
l=0.905e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 240 100 0 0 {name=R1S0
w=0.5e-6
l=0.33e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -500 0 1 {name=SW1_6
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -400 0 1 {name=SW1_5
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -300 0 1 {name=SW1_4
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 1 {name=SW1_3
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -100 0 1 {name=SW1_2
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 1 {name=SW1_1
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 1 {name=SW1_0
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1000 0 0 {name=PCB
l=10u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -900 0 0 {name=NCB
l=10u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 720 -800 0 0 {name=RCB
w=0.5e-6
l=318.995e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 960 -1000 0 0 {name=RCP
w=0.5e-6
l=887.725e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -900 0 0 {name=PCP
l=3u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -800 0 0 {name=NCP
l=10u
w=15u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -500 0 0 {name=PW1
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=NS1
l=5.5u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -500 0 0 {name=NST1
l=1.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1440 -1000 0 0 {name=R2S6
w=0.5e-6
l=90.34e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1440 -900 0 0 {name=R2S5
w=0.5e-6
l=45.08e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1440 -800 0 0 {name=R2S4
w=0.5e-6
l=22.455e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1440 -700 0 0 {name=R2S3
w=0.5e-6
l=11.14e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1440 -600 0 0 {name=R2S2
w=0.5e-6
l=5.48e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1440 -500 0 0 {name=R2S1
w=0.5e-6
l=2.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1440 -400 0 0 {name=R2S0
w=0.5e-6
l=1.24e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1440 -300 0 0 {name=R2F
w=0.5e-6
l=346.53e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -200 0 0 {name=MF
l=1.5u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -100 0 0 {name=ND
l=10u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -1000 0 1 {name=SW2_6
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -900 0 1 {name=SW2_5
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -800 0 1 {name=SW2_4
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -700 0 1 {name=SW2_3
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -600 0 1 {name=SW2_2
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -500 0 1 {name=SW2_1
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -400 0 1 {name=SW2_0
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -1000 0 0 {name=Q
l=1.5u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -900 0 0 {name=NMC
l=10u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -800 0 0 {name=NM
l=10u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 100 0 0 {name=INVP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 200 0 0 {name=INVN0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 100 0 0 {name=INVP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 200 0 0 {name=INVN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 100 0 0 {name=INVP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 200 0 0 {name=INVN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=INVP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=INVN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 100 0 0 {name=INVP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 200 0 0 {name=INVN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 100 0 0 {name=INVP5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 200 0 0 {name=INVN5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 100 0 0 {name=INVP6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 200 0 0 {name=INVN6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -1000 0 0 {name=PW2
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -900 0 0 {name=NS2
l=5.5u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -1000 0 0 {name=NST2
l=1.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -600 0 0 {name=PR
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -500 0 0 {name=NR
l=3u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -600 0 0 {name=NCAS
l=1.5u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -500 0 0 {name=NOP
l=10u
w=180u
ng=36
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -500 0 0 {name=NOC
l=10u
w=150u
ng=30
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -1000 0 0 {name=l1 sig_type=std_logic lab=b}
C {lab_pin.sym} 0 -1000 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -900 0 0 {name=l3 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 0 -900 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -800 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 0 -800 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -700 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 -700 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -950 0 1 {name=l9 sig_type=std_logic lab=p1d}
C {lab_pin.sym} 0 -850 0 1 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 -750 0 1 {name=l11 sig_type=std_logic lab=a1}
C {lab_pin.sym} 0 -1050 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -650 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -1000 0 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 240 -1000 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -900 0 0 {name=l16 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 240 -900 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -800 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 240 -800 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -700 0 0 {name=l20 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 -700 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -950 0 1 {name=l22 sig_type=std_logic lab=p2d}
C {lab_pin.sym} 240 -850 0 1 {name=l23 sig_type=std_logic lab=b}
C {lab_pin.sym} 240 -750 0 1 {name=l24 sig_type=std_logic lab=a2}
C {lab_pin.sym} 240 -650 0 1 {name=l25 sig_type=std_logic lab=r1t}
C {lab_pin.sym} 240 -550 0 1 {name=l26 sig_type=std_logic lab=r1c0}
C {lab_pin.sym} 240 -450 0 1 {name=l27 sig_type=std_logic lab=r1c1}
C {lab_pin.sym} 240 -350 0 1 {name=l28 sig_type=std_logic lab=r1c2}
C {lab_pin.sym} 240 -250 0 1 {name=l29 sig_type=std_logic lab=r1c3}
C {lab_pin.sym} 240 -150 0 1 {name=l30 sig_type=std_logic lab=r1c4}
C {lab_pin.sym} 240 -50 0 1 {name=l31 sig_type=std_logic lab=r1c5}
C {lab_pin.sym} 240 50 0 1 {name=l32 sig_type=std_logic lab=r1c6}
C {lab_pin.sym} 240 -1050 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 150 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -500 0 1 {name=l35 sig_type=std_logic lab=T6}
C {lab_pin.sym} 440 -500 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -400 0 1 {name=l37 sig_type=std_logic lab=T5}
C {lab_pin.sym} 440 -400 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -300 0 1 {name=l39 sig_type=std_logic lab=T4}
C {lab_pin.sym} 440 -300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -200 0 1 {name=l41 sig_type=std_logic lab=T3}
C {lab_pin.sym} 440 -200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -100 0 1 {name=l43 sig_type=std_logic lab=T2}
C {lab_pin.sym} 440 -100 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l45 sig_type=std_logic lab=T1}
C {lab_pin.sym} 440 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 100 0 1 {name=l47 sig_type=std_logic lab=T0}
C {lab_pin.sym} 440 100 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -550 0 1 {name=l49 sig_type=std_logic lab=r1c0}
C {lab_pin.sym} 440 150 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -1000 0 0 {name=l51 sig_type=std_logic lab=b}
C {lab_pin.sym} 720 -1000 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -900 0 0 {name=l53 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 720 -900 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -950 0 1 {name=l55 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 720 -850 0 1 {name=l56 sig_type=std_logic lab=cbr}
C {lab_pin.sym} 720 -1050 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -750 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -900 0 0 {name=l59 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 960 -900 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -800 0 0 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 960 -800 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -950 0 1 {name=l63 sig_type=std_logic lab=cpr}
C {lab_pin.sym} 960 -850 0 1 {name=l64 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 960 -1050 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -750 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -500 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -500 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -400 0 0 {name=l69 sig_type=std_logic lab=a}
C {lab_pin.sym} 720 -400 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -450 0 1 {name=l71 sig_type=std_logic lab=w1}
C {lab_pin.sym} 720 -550 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -350 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -500 0 0 {name=l74 sig_type=std_logic lab=w1}
C {lab_pin.sym} 960 -500 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -550 0 1 {name=l76 sig_type=std_logic lab=b}
C {lab_pin.sym} 960 -450 0 1 {name=l77 sig_type=std_logic lab=a}
C {lab_pin.sym} 1380 -200 0 0 {name=l78 sig_type=std_logic lab=d}
C {lab_pin.sym} 1440 -200 0 1 {name=l79 sig_type=std_logic lab=c}
C {lab_pin.sym} 1380 -100 0 0 {name=l80 sig_type=std_logic lab=e}
C {lab_pin.sym} 1440 -100 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -950 0 1 {name=l82 sig_type=std_logic lab=r2c1}
C {lab_pin.sym} 1440 -850 0 1 {name=l83 sig_type=std_logic lab=r2c2}
C {lab_pin.sym} 1440 -750 0 1 {name=l84 sig_type=std_logic lab=r2c3}
C {lab_pin.sym} 1440 -650 0 1 {name=l85 sig_type=std_logic lab=r2c4}
C {lab_pin.sym} 1440 -550 0 1 {name=l86 sig_type=std_logic lab=r2c5}
C {lab_pin.sym} 1440 -450 0 1 {name=l87 sig_type=std_logic lab=r2c6}
C {lab_pin.sym} 1440 -350 0 1 {name=l88 sig_type=std_logic lab=r2c7}
C {lab_pin.sym} 1440 -250 0 1 {name=l89 sig_type=std_logic lab=c}
C {lab_pin.sym} 1440 -150 0 1 {name=l90 sig_type=std_logic lab=e}
C {lab_pin.sym} 1440 -1050 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 -50 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -1000 0 1 {name=l93 sig_type=std_logic lab=TB6}
C {lab_pin.sym} 1640 -1000 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -900 0 1 {name=l95 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 1640 -900 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -800 0 1 {name=l97 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 1640 -800 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -700 0 1 {name=l99 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1640 -700 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -600 0 1 {name=l101 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1640 -600 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -500 0 1 {name=l103 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1640 -500 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -400 0 1 {name=l105 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1640 -400 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 -1050 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 -350 0 1 {name=l108 sig_type=std_logic lab=r2c7}
C {lab_pin.sym} 1140 -1000 0 0 {name=l109 sig_type=std_logic lab=c}
C {lab_pin.sym} 1200 -1000 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -900 0 0 {name=l111 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1200 -900 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -800 0 0 {name=l113 sig_type=std_logic lab=e}
C {lab_pin.sym} 1200 -800 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -950 0 1 {name=l115 sig_type=std_logic lab=d}
C {lab_pin.sym} 1200 -850 0 1 {name=l116 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1200 -1050 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -750 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 100 0 0 {name=l119 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1200 100 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 200 0 0 {name=l121 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1200 200 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 150 0 1 {name=l123 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 1200 50 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 250 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 100 0 0 {name=l126 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1440 100 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l128 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1440 200 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 150 0 1 {name=l130 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1440 50 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 250 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l133 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1680 100 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 200 0 0 {name=l135 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1680 200 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 150 0 1 {name=l137 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1680 50 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 250 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 100 0 0 {name=l140 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1920 100 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 200 0 0 {name=l142 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1920 200 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 150 0 1 {name=l144 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1920 50 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 250 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 100 0 0 {name=l147 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2160 100 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 200 0 0 {name=l149 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2160 200 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 150 0 1 {name=l151 sig_type=std_logic lab=TB4}
C {lab_pin.sym} 2160 50 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 250 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 100 0 0 {name=l154 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2400 100 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 200 0 0 {name=l156 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2400 200 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 150 0 1 {name=l158 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 2400 50 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 250 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 100 0 0 {name=l161 sig_type=std_logic lab=T6}
C {lab_pin.sym} 2640 100 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 200 0 0 {name=l163 sig_type=std_logic lab=T6}
C {lab_pin.sym} 2640 200 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 150 0 1 {name=l165 sig_type=std_logic lab=TB6}
C {lab_pin.sym} 2640 50 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 250 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 -1000 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 -1000 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -900 0 0 {name=l170 sig_type=std_logic lab=e}
C {lab_pin.sym} 1960 -900 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 -950 0 1 {name=l172 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1960 -1050 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 -850 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 -1000 0 0 {name=l175 sig_type=std_logic lab=w2}
C {lab_pin.sym} 2200 -1000 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 -1050 0 1 {name=l177 sig_type=std_logic lab=d}
C {lab_pin.sym} 2200 -950 0 1 {name=l178 sig_type=std_logic lab=e}
C {lab_pin.sym} 1900 -600 0 0 {name=l179 sig_type=std_logic lab=b}
C {lab_pin.sym} 1960 -600 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -500 0 0 {name=l181 sig_type=std_logic lab=om}
C {lab_pin.sym} 1960 -500 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 -550 0 1 {name=l183 sig_type=std_logic lab=rg}
C {lab_pin.sym} 1960 -650 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1960 -450 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 -600 0 0 {name=l186 sig_type=std_logic lab=rg}
C {lab_pin.sym} 2200 -600 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 -500 0 0 {name=l188 sig_type=std_logic lab=a}
C {lab_pin.sym} 2200 -500 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 -550 0 1 {name=l190 sig_type=std_logic lab=om}
C {lab_pin.sym} 2200 -650 0 1 {name=l191 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2200 -450 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 -500 0 0 {name=l193 sig_type=std_logic lab=e}
C {lab_pin.sym} 2440 -500 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 -550 0 1 {name=l195 sig_type=std_logic lab=om}
C {lab_pin.sym} 2440 -450 0 1 {name=l196 sig_type=std_logic lab=VSS}
