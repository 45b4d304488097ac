.subckt fbdac_ref VDD VSS IREF T0 T1 T2 T3 T4 T5 T6
XP1 p1d b VDD VDD sg13_lv_pmos w=20.0u l=10u ng=4 m=1
XP1C a vcp p1d VDD sg13_lv_pmos w=20.0u l=3u ng=4 m=1
XP2 p2d b VDD VDD sg13_lv_pmos w=20.0u l=10u ng=4 m=1
XP2C b vcp p2d VDD sg13_lv_pmos w=20.0u l=3u ng=4 m=1
XN1C a vcn a1 VSS sg13_lv_nmos w=20.0u l=10u ng=4 m=1
XN1 a1 a VSS VSS sg13_lv_nmos w=20.0u l=10u ng=4 m=1
XN2C b vcn a2 VSS sg13_lv_nmos w=160.0u l=10u ng=32 m=1
XN2 a2 a r1t VSS sg13_lv_nmos w=160.0u l=10u ng=32 m=1
XPCB vcn b VDD VDD sg13_lv_pmos w=20.0u l=10u ng=4 m=1
XNCB vcn vcn cbr VSS sg13_lv_nmos w=5.0u l=10u ng=1 m=1
XNCP vcp a VSS VSS sg13_lv_nmos w=10.0u l=10u ng=2 m=1
XPCP vcp vcp cpr VDD sg13_lv_pmos w=5.0u l=3u ng=1 m=1
XPW1 w1 VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 m=1
XNS1 w1 a VSS VSS sg13_lv_nmos w=20.0u l=10u ng=4 m=1
XNST1 b w1 a VSS sg13_lv_nmos w=5.0u l=1u ng=1 m=1
XQ d c VDD VDD sg13_lv_pmos w=40.0u l=1.5u ng=8 m=1
XMF e d c c sg13_lv_pmos w=80.0u l=1.5u ng=16 m=1
XND e e VSS VSS sg13_lv_nmos w=20.0u l=10u ng=4 m=1
XNMC d vcn dm VSS sg13_lv_nmos w=20.0u l=10u ng=4 m=1
XNM dm e VSS VSS sg13_lv_nmos w=20.0u l=10u ng=4 m=1
XPW2 w2 VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 m=1
XNS2 w2 e VSS VSS sg13_lv_nmos w=20.0u l=10u ng=4 m=1
XNST2 d w2 e VSS sg13_lv_nmos w=5.0u l=1u ng=1 m=1
XNOP om a VSS VSS sg13_lv_nmos w=120.0u l=10u ng=24 m=1
XNOC om e VSS VSS sg13_lv_nmos w=75.0u l=10u ng=15 m=1
XNCAS IREF rg om VSS sg13_lv_nmos w=40.0u l=1u ng=8 m=1
XNR rg om VSS VSS sg13_lv_nmos w=5.0u l=3u ng=1 m=1
XPR rg b VDD VDD sg13_lv_pmos w=5.0u l=10u ng=1 m=1
XSW1_0 r1c6 T0 VSS VSS sg13_lv_nmos w=40.0u l=0.13u ng=8 m=1
XSW2_0 r2c7 TB0 r2c6 VDD sg13_lv_pmos w=40.0u l=0.13u ng=8 m=1
XINVP0 TB0 T0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XINVN0 TB0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSW1_1 r1c5 T1 r1c6 VSS sg13_lv_nmos w=40.0u l=0.13u ng=8 m=1
XSW2_1 r2c6 TB1 r2c5 VDD sg13_lv_pmos w=40.0u l=0.13u ng=8 m=1
XINVP1 TB1 T1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XINVN1 TB1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSW1_2 r1c4 T2 r1c5 VSS sg13_lv_nmos w=40.0u l=0.13u ng=8 m=1
XSW2_2 r2c5 TB2 r2c4 VDD sg13_lv_pmos w=40.0u l=0.13u ng=8 m=1
XINVP2 TB2 T2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XINVN2 TB2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSW1_3 r1c3 T3 r1c4 VSS sg13_lv_nmos w=40.0u l=0.13u ng=8 m=1
XSW2_3 r2c4 TB3 r2c3 VDD sg13_lv_pmos w=40.0u l=0.13u ng=8 m=1
XINVP3 TB3 T3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XINVN3 TB3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSW1_4 r1c2 T4 r1c3 VSS sg13_lv_nmos w=40.0u l=0.13u ng=8 m=1
XSW2_4 r2c3 TB4 r2c2 VDD sg13_lv_pmos w=40.0u l=0.13u ng=8 m=1
XINVP4 TB4 T4 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XINVN4 TB4 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSW1_5 r1c1 T5 r1c2 VSS sg13_lv_nmos w=40.0u l=0.13u ng=8 m=1
XSW2_5 r2c2 TB5 r2c1 VDD sg13_lv_pmos w=40.0u l=0.13u ng=8 m=1
XINVP5 TB5 T5 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XINVN5 TB5 T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XSW1_6 r1c0 T6 r1c1 VSS sg13_lv_nmos w=40.0u l=0.13u ng=8 m=1
XSW2_6 r2c1 TB6 VDD VDD sg13_lv_pmos w=40.0u l=0.13u ng=8 m=1
XINVP6 TB6 T6 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XINVN6 TB6 T6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR1F r1t r1c0 VSS rppd w=0.5e-6 l=131.01e-6 m=1 b=0
XR2F r2c7 c VSS rppd w=0.5e-6 l=391.979e-6 m=1 b=0
XRCB cbr VSS VSS rppd w=0.5e-6 l=393.58e-6 m=1 b=0
XRCP VDD cpr VSS rppd w=0.5e-6 l=846.514e-6 m=1 b=0
XR1S0 r1c6 VSS VSS rppd w=0.5e-6 l=0.677e-6 m=1 b=0
XR2S0 r2c6 r2c7 VSS rppd w=0.5e-6 l=1.963e-6 m=1 b=0
XR1S1 r1c5 r1c6 VSS rppd w=0.5e-6 l=1.294e-6 m=1 b=0
XR2S1 r2c5 r2c6 VSS rppd w=0.5e-6 l=3.808e-6 m=1 b=0
XR1S2 r1c4 r1c5 VSS rppd w=0.5e-6 l=2.529e-6 m=1 b=0
XR2S2 r2c4 r2c5 VSS rppd w=0.5e-6 l=7.499e-6 m=1 b=0
XR1S3 r1c3 r1c4 VSS rppd w=0.5e-6 l=5.0e-6 m=1 b=0
XR2S3 r2c3 r2c4 VSS rppd w=0.5e-6 l=14.879e-6 m=1 b=0
XR1S4 r1c2 r1c3 VSS rppd w=0.5e-6 l=9.94e-6 m=1 b=0
XR2S4 r2c2 r2c3 VSS rppd w=0.5e-6 l=29.641e-6 m=1 b=0
XR1S5 r1c1 r1c2 VSS rppd w=0.5e-6 l=19.821e-6 m=1 b=0
XR2S5 r2c1 r2c2 VSS rppd w=0.5e-6 l=59.163e-6 m=1 b=0
XR1S6 r1c0 r1c1 VSS rppd w=0.5e-6 l=39.583e-6 m=1 b=0
XR2S6 VDD r2c1 VSS rppd w=0.5e-6 l=118.208e-6 m=1 b=0
.ends

