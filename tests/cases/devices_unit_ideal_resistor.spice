** a deliberate test case: a unit with an ideal resistor in its source
.subckt fbdac_unit OUTP OUTN OUTQP OUTQN D DB DQ DQB VBN VBC VSS
*.PININFO OUTP:B OUTN:B OUTQP:B OUTQN:B D:I DB:I DQ:I DQB:I VBN:I VBC:I VSS:B
XMP OUTP D C VSS sg13_lv_nmos w=30u l=0.13u ng=6 m=1
XMN OUTN DB C VSS sg13_lv_nmos w=30u l=0.13u ng=6 m=1
XMQP OUTQP DQ C VSS sg13_lv_nmos w=30u l=0.13u ng=6 m=1
XMQN OUTQN DQB C VSS sg13_lv_nmos w=30u l=0.13u ng=6 m=1
XMC C VBC S VSS sg13_lv_nmos w=20u l=0.8u ng=4 m=1
XMS S2 VBN VSS VSS sg13_lv_nmos w=30u l=7.2u ng=6 m=1
RSRC S S2 1k
.ends
