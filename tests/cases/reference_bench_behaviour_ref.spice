* sinks base + step * code from IREF, with the code read from the trim inputs against VDD
.subckt fbdac_ref VDD VSS IREF T0 T1 T2 T3 T4 T5 T6 base=8.01u step=0.1u
bref IREF VSS i = base + step * (v(T0) + 2 * v(T1) + 4 * v(T2) + 8 * v(T3) + 16 * v(T4) + 32 * v(T5) + 64 * v(T6)) / max(v(VDD), 0.1)
XPW1 w1 VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 m=1
XPW2 w2 VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 m=1
rw1 w1 VSS 100k
rw2 w2 VSS 200k
XNST1 w1 VSS VSS VSS sg13_lv_nmos w=5.0u l=1u ng=1 m=1
XNST2 w2 VSS VSS VSS sg13_lv_nmos w=5.0u l=1u ng=1 m=1
.ends
