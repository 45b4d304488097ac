* the stand-in unit with an output conductance of 30 %/V
.subckt fbdac_unit_cascode_l_min OUTP OUTN OUTQP OUTQN D DB DQ DQB VBN VBC VSS
bunit OUTP VSS i = 2e-5 * v(VBN) * (1 + 1e-3 * (temper - 27)) * (1 + 0.3 * (v(OUTP) - 0.6))
.ends
