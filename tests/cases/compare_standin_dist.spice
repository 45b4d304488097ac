* VBN is 1 V for each 10 uA drawn from IREF, and the inner nodes that the decks read sit at fixed voltages
.subckt fbdac_dist VDD VSS IREF VBN VBC
vsense VDD IREF 0
bvbn VBN VSS v = 1e5 * i(vsense)
vvbc VBC VSS 0.5
vvmid vmid VSS 0.6
vvbpc vbpc VSS 0.7
bpmaster pmaster VSS v = v(VDD) - 0.21
bpvbc pvbc VSS v = v(VDD) - 0.23
bptail ptail VSS v = v(VDD) - 0.19
* with klu a nodeset needs a node with an element on the diagonal, which the sources alone do not give
rleak IREF VSS 1e12
rvbn VBN VSS 1e9
rvbc VBC VSS 1e9
.ends
