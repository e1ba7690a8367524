# vadda_pp4_1 beside 4 x sky130_fd_sc_hd__and2_1

Measured by scripts/figures on one bench (scripts/sim/bench.tcl), the two cells in the same way; parasitics: C only.

| figure | vadda_pp4_1 | 4 x sky130_fd_sc_hd__and2_1 | vadda_pp4_1 / 4 x sky130_fd_sc_hd__and2_1 |
|---|---|---|---|
| area (sites of 0.46 um) | 17.00 | 20.00 | 0.850 |
| worst delay, 5 fF (ps) | 219.9 | 192.5 | 1.142 |
| worst delay, 20 fF (ps) | 308.5 | 263.2 | 1.172 |
| delay A0->X0, 5 fF (ps) | 172.0 | 174.5 | 0.986 |
| delay A1->X1, 5 fF (ps) | 170.3 | 174.5 | 0.976 |
| delay A2->X2, 5 fF (ps) | 162.4 | 174.5 | 0.931 |
| delay A3->X3, 5 fF (ps) | 171.2 | 174.5 | 0.981 |
| delay B->X0, 5 fF (ps) | 215.2 | 192.5 | 1.118 |
| delay B->X1, 5 fF (ps) | 219.9 | 192.5 | 1.142 |
| delay B->X2, 5 fF (ps) | 210.3 | 192.5 | 1.092 |
| delay B->X3, 5 fF (ps) | 216.3 | 192.5 | 1.124 |
| delay A0->X0, 20 fF (ps) | 251.9 | 262.5 | 0.960 |
| delay A1->X1, 20 fF (ps) | 252.4 | 262.5 | 0.961 |
| delay A2->X2, 20 fF (ps) | 247.3 | 262.5 | 0.942 |
| delay A3->X3, 20 fF (ps) | 251.6 | 262.5 | 0.959 |
| delay B->X0, 20 fF (ps) | 305.6 | 263.2 | 1.161 |
| delay B->X1, 20 fF (ps) | 308.5 | 263.1 | 1.173 |
| delay B->X2, 20 fF (ps) | 304.4 | 263.0 | 1.158 |
| delay B->X3, 20 fF (ps) | 306.1 | 262.9 | 1.164 |
| output transition X0, 5 fF (ps) | 78.2 | 74.8 | 1.046 |
| output transition X1, 5 fF (ps) | 78.6 | 74.8 | 1.050 |
| output transition X2, 5 fF (ps) | 79.4 | 74.8 | 1.062 |
| output transition X3, 5 fF (ps) | 78.2 | 74.8 | 1.045 |
| output transition X0, 20 fF (ps) | 229.0 | 229.5 | 0.998 |
| output transition X1, 20 fF (ps) | 229.9 | 229.5 | 1.002 |
| output transition X2, 20 fF (ps) | 229.9 | 229.5 | 1.002 |
| output transition X3, 20 fF (ps) | 229.0 | 229.5 | 0.998 |
| energy per output transition, 5 fF (fJ) | 18.44 | 18.38 | 1.003 |
| leakage, average of 32 states (pW) | 15.68 | 16.57 | 0.946 |
| input capacitance A0 (fF) | 1.367 | 1.406 | 0.972 |
| input capacitance A1 (fF) | 1.322 | 1.404 | 0.941 |
| input capacitance A2 (fF) | 1.400 | 1.403 | 0.998 |
| input capacitance A3 (fF) | 1.374 | 1.398 | 0.983 |
| input capacitance B (fF) | 4.381 | 5.945 | 0.737 |

Goals:

- area: goal <= 17 sites, measured 17.00 sites: met
- worst delay, 5 fF: goal <= 1.1 x 4 x sky130_fd_sc_hd__and2_1 (211.8 ps), measured 219.9 ps (1.142x): missed (listed in FIGURES-PENDING.md)
- worst delay, 20 fF: goal <= 1.1 x 4 x sky130_fd_sc_hd__and2_1 (289.5 ps), measured 308.5 ps (1.172x): missed (listed in FIGURES-PENDING.md)

Conditions:

- corner tt_025C_1v80: process tt, 25 C, 1.80 V
- input slew 0.1 ns (20-80 %, linear ramp), ideal sources; 5 and 20 fF on each output
- both cells extracted by the same Magic script, parasitics: C only (no resistance)
- delay: 50 % input to 50 % output, worst of rise and fall and of every side-input state; transition: 20-80 % output time, worst of every switching toggle
- energy per output transition: the energy drawn from VPWR (with VPB) over all 160 single-input toggles (each input from each state, both directions) divided by the 128 output transitions they cause (128 for 4 x sky130_fd_sc_hd__and2_1); includes charging the output load
- leakage: supply power at the DC operating point, averaged over every input state
- input capacitance: charge the input source delivers during a toggle of that input (until the next toggle) over the supply voltage, averaged over every toggle of the input
