* VBN is 1 V for each 10 uA drawn from IREF
.subckt fbdac_dist VDD VSS IREF VBN VBC
vsense VDD IREF 0
bvbn VBN VSS v = 1e5 * i(vsense)
vvbc VBC VSS 0.5
vvmid vmid VSS 0.6
.ends
