v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The placement is written by xschem/draw.py and the sizes by python -m gotbias.schematic annotate.} -480 -1000 0 0 0.4 0.4 {}
N -40 -600 -60 -600 {
lab=IREF}
N -40 -500 -60 -500 {
lab=vbpc}
N 0 -570 0 -550 {
lab=pref}
N 0 -550 0 -530 {
lab=pref}
N 0 -630 0 -650 {
lab=VDD}
N 0 -470 0 -450 {
lab=IREF}
N 200 -600 180 -600 {
lab=vbpc}
N 200 -500 180 -500 {
lab=VBN}
N 240 -570 240 -550 {
lab=vbpc}
N 240 -550 240 -530 {
lab=vbpc}
N 240 -630 240 -650 {
lab=VDD}
N 240 -470 240 -450 {
lab=VSS}
N -40 -300 -60 -300 {
lab=VSS}
N -40 -200 -60 -200 {
lab=VBN}
N 0 -270 0 -250 {
lab=w3}
N 0 -250 0 -230 {
lab=w3}
N 0 -330 0 -350 {
lab=VDD}
N 0 -170 0 -150 {
lab=VSS}
N 200 -300 180 -300 {
lab=w3}
N 240 -330 240 -350 {
lab=vbpc}
N 240 -270 240 -250 {
lab=VSS}
N 440 -600 420 -600 {
lab=IREF}
N 440 -500 420 -500 {
lab=vbpc}
N 440 -400 420 -400 {
lab=VBC}
N 440 -300 420 -300 {
lab=VBN}
N 480 -570 480 -550 {
lab=pmaster}
N 480 -550 480 -530 {
lab=pmaster}
N 480 -470 480 -450 {
lab=dm}
N 480 -450 480 -430 {
lab=dm}
N 480 -370 480 -350 {
lab=sm}
N 480 -350 480 -330 {
lab=sm}
N 480 -630 480 -650 {
lab=VDD}
N 480 -270 480 -250 {
lab=VSS}
N 680 -300 660 -300 {
lab=VBN}
N 720 -330 720 -350 {
lab=sm}
N 720 -270 720 -250 {
lab=VSS}
N 920 -300 900 -300 {
lab=VBN}
N 960 -330 960 -350 {
lab=sm}
N 960 -270 960 -250 {
lab=VSS}
N 1160 -300 1140 -300 {
lab=VBN}
N 1200 -330 1200 -350 {
lab=sm}
N 1200 -270 1200 -250 {
lab=VSS}
N 1400 -300 1380 -300 {
lab=VBN}
N 1440 -330 1440 -350 {
lab=sm}
N 1440 -270 1440 -250 {
lab=VSS}
N 1640 -300 1620 -300 {
lab=VBN}
N 1680 -330 1680 -350 {
lab=sm}
N 1680 -270 1680 -250 {
lab=VSS}
N 1880 -600 1860 -600 {
lab=IREF}
N 1880 -500 1860 -500 {
lab=vbpc}
N 1880 -400 1860 -400 {
lab=VBC}
N 1880 -300 1860 -300 {
lab=VBC}
N 1920 -570 1920 -550 {
lab=pvbc}
N 1920 -550 1920 -530 {
lab=pvbc}
N 1920 -470 1920 -450 {
lab=VBC}
N 1920 -450 1920 -430 {
lab=VBC}
N 1920 -370 1920 -350 {
lab=xv}
N 1920 -350 1920 -330 {
lab=xv}
N 1920 -630 1920 -650 {
lab=VDD}
N 1920 -270 1920 -250 {
lab=VSS}
N 2120 -600 2100 -600 {
lab=IREF}
N 2120 -500 2100 -500 {
lab=vbpc}
N 2160 -570 2160 -550 {
lab=pvmid}
N 2160 -550 2160 -530 {
lab=pvmid}
N 2160 -470 2160 -450 {
lab=vmid}
N 2160 -450 2160 -430 {
lab=vmid}
N 2160 -630 2160 -650 {
lab=VDD}
N 2160 -370 2160 -350 {
lab=VSS}
N 2360 -600 2340 -600 {
lab=IREF}
N 2360 -500 2340 -500 {
lab=vbpc}
N 2360 -400 2340 -400 {
lab=vbt}
N 2400 -570 2400 -550 {
lab=ptail}
N 2400 -550 2400 -530 {
lab=ptail}
N 2400 -470 2400 -450 {
lab=vbt}
N 2400 -450 2400 -430 {
lab=vbt}
N 2400 -630 2400 -650 {
lab=VDD}
N 2400 -370 2400 -350 {
lab=VSS}
N 2600 -500 2580 -500 {
lab=a1}
N 2600 -400 2580 -400 {
lab=dm}
N 2600 -200 2580 -200 {
lab=vbt}
N 2640 -470 2640 -450 {
lab=a1}
N 2640 -450 2640 -430 {
lab=a1}
N 2640 -370 2640 -350 {
lab=ta1}
N 2640 -350 2640 -330 {
lab=ta1}
N 2640 -270 2640 -250 {
lab=tail}
N 2640 -250 2640 -230 {
lab=tail}
N 2640 -530 2640 -550 {
lab=VDD}
N 2640 -170 2640 -150 {
lab=VSS}
N 2840 -500 2820 -500 {
lab=a2}
N 2840 -400 2820 -400 {
lab=vmid}
N 2880 -470 2880 -450 {
lab=a2}
N 2880 -450 2880 -430 {
lab=a2}
N 2880 -370 2880 -350 {
lab=ta2}
N 2880 -350 2880 -330 {
lab=ta2}
N 2880 -530 2880 -550 {
lab=VDD}
N 2880 -270 2880 -250 {
lab=tail}
N 3080 -500 3060 -500 {
lab=a1}
N 3080 -400 3060 -400 {
lab=n1}
N 3120 -470 3120 -450 {
lab=VBN}
N 3120 -450 3120 -430 {
lab=VBN}
N 3120 -530 3120 -550 {
lab=VDD}
N 3120 -370 3120 -350 {
lab=VSS}
N 3320 -500 3300 -500 {
lab=a2}
N 3320 -400 3300 -400 {
lab=n1}
N 3360 -470 3360 -450 {
lab=n1}
N 3360 -450 3360 -430 {
lab=n1}
N 3360 -530 3360 -550 {
lab=VDD}
N 3360 -370 3360 -350 {
lab=VSS}
N 3560 -400 3540 -400 {
lab=dm}
N 3560 -300 3540 -300 {
lab=VBN}
N 3600 -470 3600 -450 {
lab=mx}
N 3600 -450 3600 -430 {
lab=mx}
N 3600 -370 3600 -350 {
lab=mx}
N 3600 -350 3600 -330 {
lab=mx}
N 3600 -530 3600 -550 {
lab=VDD}
N 3600 -270 3600 -250 {
lab=mx}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -880 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -860 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -840 0 0 {name=p4 lab=VBN}
C {iopin.sym} -400 -820 0 0 {name=p5 lab=VBC}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -600 0 0 {name=PREF
l=2.05u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -500 0 0 {name=PCREF
l=0.48u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -600 0 0 {name=PBIAS
l=6.52u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -500 0 0 {name=SINK
l=7.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -300 0 0 {name=PW3
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=NS3
l=7.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -300 0 0 {name=NST3
l=1.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -600 0 0 {name=PMASTER
l=2.05u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -500 0 0 {name=PCMASTER
l=0.48u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -400 0 0 {name=MCM
l=0.8u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -300 0 0 {name=MSM0
l=7.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -300 0 0 {name=MSM1
l=7.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -300 0 0 {name=MSM2
l=7.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -300 0 0 {name=MSM3
l=7.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -300 0 0 {name=MSM4
l=7.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -300 0 0 {name=MSM5
l=7.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -600 0 0 {name=PVBC
l=2.05u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=PCVBC
l=0.48u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -400 0 0 {name=VBCD
l=2.44u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=VBCS
l=7.2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -600 0 0 {name=PVMID
l=2.05u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -500 0 0 {name=PCVMID
l=0.48u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2160 -400 0 0 {name=RMID
w=0.5e-6
l=472.34e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -600 0 0 {name=PTAIL
l=2.05u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -500 0 0 {name=PCTAIL
l=0.48u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -400 0 0 {name=TD
l=3.01u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -500 0 0 {name=L1
l=1.6u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -400 0 0 {name=A1
l=4.37u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2640 -300 0 0 {name=RD1
w=0.5e-6
l=98.185e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -200 0 0 {name=TAIL
l=3.01u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -500 0 0 {name=L2
l=1.6u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -400 0 0 {name=A2
l=4.37u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2880 -300 0 0 {name=RD2
w=0.5e-6
l=98.185e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -500 0 0 {name=O1
l=1.6u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -400 0 0 {name=N2
l=7.65u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -500 0 0 {name=O2
l=1.6u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -400 0 0 {name=N1
l=7.65u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 3600 -500 0 0 {name=RM
w=0.5e-6
l=393.57e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -400 0 0 {name=CM1
l=20u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -300 0 0 {name=CM2
l=20u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -600 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 -600 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -500 0 0 {name=l3 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 0 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -550 0 1 {name=l5 sig_type=std_logic lab=pref}
C {lab_pin.sym} 0 -650 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -450 0 1 {name=l7 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 -600 0 0 {name=l8 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 240 -600 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -500 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 240 -500 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -550 0 1 {name=l12 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 240 -650 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -450 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -300 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -200 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 -200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -250 0 1 {name=l19 sig_type=std_logic lab=w3}
C {lab_pin.sym} 0 -350 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -150 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -300 0 0 {name=l22 sig_type=std_logic lab=w3}
C {lab_pin.sym} 240 -300 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -350 0 1 {name=l24 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 240 -250 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -600 0 0 {name=l26 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 480 -600 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -500 0 0 {name=l28 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 480 -500 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -400 0 0 {name=l30 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 480 -400 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 -300 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -550 0 1 {name=l34 sig_type=std_logic lab=pmaster}
C {lab_pin.sym} 480 -450 0 1 {name=l35 sig_type=std_logic lab=dm}
C {lab_pin.sym} 480 -350 0 1 {name=l36 sig_type=std_logic lab=sm}
C {lab_pin.sym} 480 -650 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -250 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -300 0 0 {name=l39 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 -300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -350 0 1 {name=l41 sig_type=std_logic lab=sm}
C {lab_pin.sym} 720 -250 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -300 0 0 {name=l43 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 960 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -350 0 1 {name=l45 sig_type=std_logic lab=sm}
C {lab_pin.sym} 960 -250 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -300 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1200 -300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -350 0 1 {name=l49 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1200 -250 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -300 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -350 0 1 {name=l53 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1440 -250 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -300 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1680 -300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 -350 0 1 {name=l57 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1680 -250 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 -600 0 0 {name=l59 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1920 -600 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 -500 0 0 {name=l61 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1920 -500 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 -400 0 0 {name=l63 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1920 -400 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 -300 0 0 {name=l65 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1920 -300 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -550 0 1 {name=l67 sig_type=std_logic lab=pvbc}
C {lab_pin.sym} 1920 -450 0 1 {name=l68 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1920 -350 0 1 {name=l69 sig_type=std_logic lab=xv}
C {lab_pin.sym} 1920 -650 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -250 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 -600 0 0 {name=l72 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2160 -600 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -500 0 0 {name=l74 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2160 -500 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 -550 0 1 {name=l76 sig_type=std_logic lab=pvmid}
C {lab_pin.sym} 2160 -450 0 1 {name=l77 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2160 -650 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 -350 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2340 -600 0 0 {name=l80 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2400 -600 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 -500 0 0 {name=l82 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2400 -500 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2340 -400 0 0 {name=l84 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2400 -400 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 -550 0 1 {name=l86 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2400 -450 0 1 {name=l87 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2400 -650 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 -350 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -500 0 0 {name=l90 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2640 -500 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 -400 0 0 {name=l92 sig_type=std_logic lab=dm}
C {lab_pin.sym} 2640 -400 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -200 0 0 {name=l94 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2640 -200 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 -450 0 1 {name=l96 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2640 -350 0 1 {name=l97 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 2640 -250 0 1 {name=l98 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2640 -550 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 -150 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -500 0 0 {name=l101 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2880 -500 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -400 0 0 {name=l103 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2880 -400 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 -450 0 1 {name=l105 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2880 -350 0 1 {name=l106 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 2880 -550 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 -250 0 1 {name=l108 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3060 -500 0 0 {name=l109 sig_type=std_logic lab=a1}
C {lab_pin.sym} 3120 -500 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 -400 0 0 {name=l111 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3120 -400 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -450 0 1 {name=l113 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3120 -550 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 -350 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 -500 0 0 {name=l116 sig_type=std_logic lab=a2}
C {lab_pin.sym} 3360 -500 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3300 -400 0 0 {name=l118 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3360 -400 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 -450 0 1 {name=l120 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3360 -550 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3360 -350 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3540 -400 0 0 {name=l123 sig_type=std_logic lab=dm}
C {lab_pin.sym} 3600 -400 0 1 {name=l124 sig_type=std_logic lab=mx}
C {lab_pin.sym} 3540 -300 0 0 {name=l125 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3600 -300 0 1 {name=l126 sig_type=std_logic lab=mx}
C {lab_pin.sym} 3600 -450 0 1 {name=l127 sig_type=std_logic lab=mx}
C {lab_pin.sym} 3600 -350 0 1 {name=l128 sig_type=std_logic lab=mx}
C {lab_pin.sym} 3600 -550 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 -250 0 1 {name=l130 sig_type=std_logic lab=mx}
