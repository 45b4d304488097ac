* 20 uA into OUTP for each volt on VBN at 27 C, 1000 ppm/K
.subckt fbdac_unit OUTP OUTN OUTQP OUTQN D DB DQ DQB VBN VBC VSS
bunit OUTP VSS i = 2e-5 * v(VBN) * (1 + 1e-3 * (temper - 27))
.ends
