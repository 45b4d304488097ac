.subckt fbdac_dist VDD VSS IREF VBN VBC
* pmos mirror: reference branch, cascode bias, outputs to the master, vbc and the loop tail
xpref pref IREF VDD VDD sg13_lv_pmos w=20.0000u l=2.0500u ng=4 m=1
xpcref IREF vbpc pref VDD sg13_lv_pmos w=20.0000u l=0.4800u ng=4 m=1
xpbias vbpc vbpc VDD VDD sg13_lv_pmos w=5.0000u l=6.5200u ng=1 m=1
xsink vbpc VBN VSS VSS sg13_lv_nmos w=5.0000u l=7.2000u ng=1 m=1
xpmaster pmaster IREF VDD VDD sg13_lv_pmos w=40.0000u l=2.0500u ng=8 m=1
xpcmaster dm vbpc pmaster VDD sg13_lv_pmos w=40.0000u l=0.4800u ng=8 m=1
xpvbc pvbc IREF VDD VDD sg13_lv_pmos w=20.0000u l=2.0500u ng=4 m=1
xpcvbc VBC vbpc pvbc VDD sg13_lv_pmos w=20.0000u l=0.4800u ng=4 m=1
xptail ptail IREF VDD VDD sg13_lv_pmos w=5.0000u l=2.0500u ng=1 m=1
xpctail vbt vbpc ptail VDD sg13_lv_pmos w=5.0000u l=0.4800u ng=1 m=1
* master with its drain held at vmid by the loop
xmsm0 sm VBN VSS VSS sg13_lv_nmos w=5.0000u l=7.2000u ng=1 m=1
xmsm1 sm VBN VSS VSS sg13_lv_nmos w=5.0000u l=7.2000u ng=1 m=1
xmsm2 sm VBN VSS VSS sg13_lv_nmos w=5.0000u l=7.2000u ng=1 m=1
xmsm3 sm VBN VSS VSS sg13_lv_nmos w=5.0000u l=7.2000u ng=1 m=1
xmsm4 sm VBN VSS VSS sg13_lv_nmos w=5.0000u l=7.2000u ng=1 m=1
xmsm5 sm VBN VSS VSS sg13_lv_nmos w=5.0000u l=7.2000u ng=1 m=1
xmcm dm VBC sm VSS sg13_lv_nmos w=20.0000u l=0.8000u ng=4 m=1
* vbc branch
xvbcd VBC VBC xv VSS sg13_lv_nmos w=5.0000u l=2.4400u ng=1 m=1
xvbcs xv VBC VSS VSS sg13_lv_nmos w=5.0000u l=7.2000u ng=1 m=1
* drain loop
xtd vbt vbt VSS VSS sg13_lv_nmos w=5.0000u l=6.3700u ng=1 m=1
xtail tail vbt VSS VSS sg13_lv_nmos w=5.0000u l=6.3700u ng=1 m=1
xa1 a1 dm tail VSS sg13_lv_nmos w=5.0000u l=4.3700u ng=1 m=1
xa2 a2 vmid tail VSS sg13_lv_nmos w=5.0000u l=4.3700u ng=1 m=1
xl1 a1 a1 VDD VDD sg13_lv_pmos w=5.0000u l=3.4900u ng=1 m=1
xl2 a2 a2 VDD VDD sg13_lv_pmos w=5.0000u l=3.4900u ng=1 m=1
xo1 VBN a1 VDD VDD sg13_lv_pmos w=5.0000u l=3.4900u ng=1 m=1
xo2 n1 a2 VDD VDD sg13_lv_pmos w=5.0000u l=3.4900u ng=1 m=1
xn1 n1 n1 VSS VSS sg13_lv_nmos w=5.0000u l=7.6500u ng=1 m=1
xn2 VBN n1 VSS VSS sg13_lv_nmos w=5.0000u l=7.6500u ng=1 m=1
* units, each on its own ammeter; the off swappers go to a line held at the same voltage
* vmid: one mirror finger into an rppd
xpvmid pvmid IREF VDD VDD sg13_lv_pmos w=5.0000u l=2.0500u ng=1 m=1
xpcvmid vmid vbpc pvmid VDD sg13_lv_pmos w=5.0000u l=0.4800u ng=1 m=1
XRMID vmid VSS VSS rppd w=0.5e-6 l=472.35e-6 m=1 b=0
.ends
