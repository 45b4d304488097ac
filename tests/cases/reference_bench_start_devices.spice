.subckt fbdac_ref VDD VSS IREF T0 T1 T2 T3 T4 T5 T6
XNS1 w1 a VSS VSS sg13_lv_nmos w=20.0u l=10u ng=4 m=1
XNST1 b w1 a VSS sg13_lv_nmos w=5.0u l=1u ng=1 m=1
XNST10 b w1 a VSS sg13_lv_nmos w=5.0u l=1u ng=1 m=1
XNS2 w2 e VSS VSS sg13_lv_nmos w=20.0u l=10u ng=4 m=1
XNST2 d w2 e VSS sg13_lv_nmos
+ w=5.0u l=1u ng=2 m=1
.ends
