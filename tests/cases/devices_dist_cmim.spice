** a deliberate test case: the distribution as it was drawn with a cmim as its Miller capacitor
.subckt fbdac_dist VDD VSS IREF VBN VBC
*.PININFO VDD:B VSS:B IREF:B VBN:B VBC:B
XPREF pref IREF VDD VDD sg13_lv_pmos w=20u l=2.05u ng=4 m=1
XPCREF IREF vbpc pref VDD sg13_lv_pmos w=20u l=0.48u ng=4 m=1
XPBIAS vbpc vbpc VDD VDD sg13_lv_pmos w=5u l=6.52u ng=1 m=1
XSINK vbpc VBN VSS VSS sg13_lv_nmos w=5u l=7.2u ng=1 m=1
XPW3 w3 VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 m=1
XNS3 w3 VBN VSS VSS sg13_lv_nmos w=5u l=7.2u ng=1 m=1
XNST3 vbpc w3 VSS VSS sg13_lv_nmos w=5u l=1.5u ng=1 m=1
XPMASTER pmaster IREF VDD VDD sg13_lv_pmos w=40u l=2.05u ng=8 m=1
XPCMASTER dm vbpc pmaster VDD sg13_lv_pmos w=40u l=0.48u ng=8 m=1
XMCM dm VBC sm VSS sg13_lv_nmos w=20u l=0.8u ng=4 m=1
XMSM0 sm VBN VSS VSS sg13_lv_nmos w=5u l=7.2u ng=1 m=1
XMSM1 sm VBN VSS VSS sg13_lv_nmos w=5u l=7.2u ng=1 m=1
XMSM2 sm VBN VSS VSS sg13_lv_nmos w=5u l=7.2u ng=1 m=1
XMSM3 sm VBN VSS VSS sg13_lv_nmos w=5u l=7.2u ng=1 m=1
XMSM4 sm VBN VSS VSS sg13_lv_nmos w=5u l=7.2u ng=1 m=1
XMSM5 sm VBN VSS VSS sg13_lv_nmos w=5u l=7.2u ng=1 m=1
XPVBC pvbc IREF VDD VDD sg13_lv_pmos w=20u l=2.05u ng=4 m=1
XPCVBC VBC vbpc pvbc VDD sg13_lv_pmos w=20u l=0.48u ng=4 m=1
XVBCD VBC VBC xv VSS sg13_lv_nmos w=5u l=2.44u ng=1 m=1
XVBCS xv VBC VSS VSS sg13_lv_nmos w=5u l=7.2u ng=1 m=1
XPVMID pvmid IREF VDD VDD sg13_lv_pmos w=5u l=2.05u ng=1 m=1
XPCVMID vmid vbpc pvmid VDD sg13_lv_pmos w=5u l=0.48u ng=1 m=1
XRMID vmid VSS VSS rppd w=0.5e-6 l=472.34e-6 m=1 b=0
XPTAIL ptail IREF VDD VDD sg13_lv_pmos w=5u l=2.05u ng=1 m=1
XPCTAIL vbt vbpc ptail VDD sg13_lv_pmos w=5u l=0.48u ng=1 m=1
XTD vbt vbt VSS VSS sg13_lv_nmos w=5u l=3.01u ng=1 m=1
XL1 a1 a1 VDD VDD sg13_lv_pmos w=5u l=1.6u ng=1 m=1
XA1 a1 dm ta1 VSS sg13_lv_nmos w=5u l=4.37u ng=1 m=1
XRD1 ta1 tail VSS rppd w=0.5e-6 l=98.185e-6 m=1 b=0
XTAIL tail vbt VSS VSS sg13_lv_nmos w=5u l=3.01u ng=1 m=1
XL2 a2 a2 VDD VDD sg13_lv_pmos w=5u l=1.6u ng=1 m=1
XA2 a2 vmid ta2 VSS sg13_lv_nmos w=5u l=4.37u ng=1 m=1
XRD2 ta2 tail VSS rppd w=0.5e-6 l=98.185e-6 m=1 b=0
XO1 VBN a1 VDD VDD sg13_lv_pmos w=5u l=1.6u ng=1 m=1
XN2 VBN n1 VSS VSS sg13_lv_nmos w=5u l=7.65u ng=1 m=1
XO2 n1 a2 VDD VDD sg13_lv_pmos w=5u l=1.6u ng=1 m=1
XN1 n1 n1 VSS VSS sg13_lv_nmos w=5u l=7.65u ng=1 m=1
XCM dm VBN cap_cmim w=30e-6 l=30e-6 m=1
.ends
