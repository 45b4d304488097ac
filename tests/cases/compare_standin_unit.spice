* 20 uA into OUTP for each volt on VBN at 27 C and 0.6 V, 1000 ppm/K, output conductance 10 %/V
.subckt fbdac_unit OUTP OUTN OUTQP OUTQN D DB DQ DQB VBN VBC VSS
bunit OUTP VSS i = 2e-5 * v(VBN) * (1 + 1e-3 * (temper - 27)) * (1 + 0.1 * (v(OUTP) - 0.6))
.ends
