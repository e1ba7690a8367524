# vadda_pp4_1 beside 4 x sky130_fd_sc_hd__and2_1

Measured by scripts/figures on one bench (scripts/sim/bench.tcl), the two cells in the same way; parasitics: C only.

| figure | vadda_pp4_1 | 4 x sky130_fd_sc_hd__and2_1 | vadda_pp4_1 / 4 x sky130_fd_sc_hd__and2_1 |
|---|---|---|---|
| area (sites of 0.46 um) | 17.00 | 20.00 | 0.850 |
| worst delay, 5 fF (ps) | 196.9 | 192.5 | 1.023 |
| worst delay, 20 fF (ps) | 311.7 | 263.2 | 1.184 |
| delay A0->X0, 5 fF (ps) | 174.3 | 174.5 | 0.999 |
| delay A1->X1, 5 fF (ps) | 172.3 | 174.5 | 0.988 |
| delay A2->X2, 5 fF (ps) | 163.9 | 174.5 | 0.940 |
| delay A3->X3, 5 fF (ps) | 172.8 | 174.5 | 0.991 |
| delay B->X0, 5 fF (ps) | 194.3 | 192.5 | 1.009 |
| delay B->X1, 5 fF (ps) | 196.9 | 192.5 | 1.023 |
| delay B->X2, 5 fF (ps) | 192.4 | 192.5 | 0.999 |
| delay B->X3, 5 fF (ps) | 194.5 | 192.5 | 1.010 |
| delay A0->X0, 20 fF (ps) | 253.3 | 262.5 | 0.965 |
| delay A1->X1, 20 fF (ps) | 253.6 | 262.5 | 0.966 |
| delay A2->X2, 20 fF (ps) | 248.3 | 262.5 | 0.946 |
| delay A3->X3, 20 fF (ps) | 252.6 | 262.5 | 0.963 |
| delay B->X0, 20 fF (ps) | 308.9 | 263.2 | 1.174 |
| delay B->X1, 20 fF (ps) | 311.7 | 263.1 | 1.185 |
| delay B->X2, 20 fF (ps) | 307.4 | 263.0 | 1.169 |
| delay B->X3, 20 fF (ps) | 309.1 | 262.9 | 1.176 |
| output transition X0, 5 fF (ps) | 78.1 | 74.8 | 1.045 |
| output transition X1, 5 fF (ps) | 78.6 | 74.8 | 1.051 |
| output transition X2, 5 fF (ps) | 79.6 | 74.8 | 1.064 |
| output transition X3, 5 fF (ps) | 78.1 | 74.8 | 1.045 |
| output transition X0, 20 fF (ps) | 229.0 | 229.5 | 0.998 |
| output transition X1, 20 fF (ps) | 229.9 | 229.5 | 1.002 |
| output transition X2, 20 fF (ps) | 229.9 | 229.5 | 1.002 |
| output transition X3, 20 fF (ps) | 229.1 | 229.5 | 0.998 |
| energy per output transition, 5 fF (fJ) | 18.62 | 18.38 | 1.013 |
| leakage, average of 32 states (pW) | 14.68 | 16.57 | 0.886 |
| input capacitance A0 (fF) | 1.359 | 1.406 | 0.967 |
| input capacitance A1 (fF) | 1.315 | 1.404 | 0.937 |
| input capacitance A2 (fF) | 1.391 | 1.403 | 0.991 |
| input capacitance A3 (fF) | 1.373 | 1.398 | 0.983 |
| input capacitance B (fF) | 5.057 | 5.945 | 0.851 |

Goals:

- area: goal <= 17 sites, measured 17.00 sites: met
- worst delay, 5 fF: goal <= 1.1 x 4 x sky130_fd_sc_hd__and2_1 (211.8 ps), measured 196.9 ps (1.023x): met
- worst delay, 20 fF: goal <= 1.1 x 4 x sky130_fd_sc_hd__and2_1 (289.5 ps), measured 311.7 ps (1.184x): missed (listed in FIGURES-PENDING.md)

Conditions:

- corner tt_025C_1v80: process tt, 25 C, 1.80 V
- input slew 0.1 ns (20-80 %, linear ramp), ideal sources; 5 and 20 fF on each output
- both cells extracted by the same Magic script, parasitics: C only (no resistance)
- delay: 50 % input to 50 % output, worst of rise and fall and of every side-input state; transition: 20-80 % output time, worst of every switching toggle
- energy per output transition: the energy drawn from VPWR (with VPB) over all 160 single-input toggles (each input from each state, both directions) divided by the 128 output transitions they cause (128 for 4 x sky130_fd_sc_hd__and2_1); includes charging the output load
- leakage: supply power at the DC operating point, averaged over every input state
- input capacitance: charge the input source delivers during a toggle of that input (until the next toggle) over the supply voltage, averaged over every toggle of the input
