# vadda_fa_1 beside sky130_fd_sc_hd__fa_1

Measured by scripts/figures on one bench (scripts/sim/bench.tcl), the two cells in the same way; parasitics: C only.

| figure | vadda_fa_1 | sky130_fd_sc_hd__fa_1 | vadda_fa_1 / sky130_fd_sc_hd__fa_1 |
|---|---|---|---|
| area (sites of 0.46 um) | 16.00 | 16.00 | 1.000 |
| worst delay, 5 fF (ps) | 560.8 | 619.0 | 0.906 |
| worst delay, 20 fF (ps) | 667.2 | 724.8 | 0.920 |
| delay A->COUT, 5 fF (ps) | 414.2 | 478.8 | 0.865 |
| delay A->SUM, 5 fF (ps) | 556.0 | 619.0 | 0.898 |
| delay B->COUT, 5 fF (ps) | 415.0 | 450.8 | 0.921 |
| delay B->SUM, 5 fF (ps) | 560.8 | 589.8 | 0.951 |
| delay CIN->COUT, 5 fF (ps) | 371.6 | 421.0 | 0.883 |
| delay CIN->SUM, 5 fF (ps) | 505.0 | 561.5 | 0.899 |
| delay A->COUT, 20 fF (ps) | 505.8 | 576.9 | 0.877 |
| delay A->SUM, 20 fF (ps) | 662.6 | 724.8 | 0.914 |
| delay B->COUT, 20 fF (ps) | 506.6 | 548.9 | 0.923 |
| delay B->SUM, 20 fF (ps) | 667.2 | 695.8 | 0.959 |
| delay CIN->COUT, 20 fF (ps) | 463.2 | 518.8 | 0.893 |
| delay CIN->SUM, 20 fF (ps) | 613.0 | 666.1 | 0.920 |
| output transition COUT, 5 fF (ps) | 85.0 | 91.8 | 0.925 |
| output transition SUM, 5 fF (ps) | 89.0 | 97.9 | 0.909 |
| output transition COUT, 20 fF (ps) | 230.5 | 230.8 | 0.999 |
| output transition SUM, 20 fF (ps) | 230.9 | 232.4 | 0.994 |
| energy per output transition, 5 fF (fJ) | 21.45 | 21.74 | 0.987 |
| leakage, average of 8 states (pW) | 8.09 | 8.73 | 0.927 |
| input capacitance A (fF) | 6.385 | 7.359 | 0.868 |
| input capacitance B (fF) | 6.593 | 6.387 | 1.032 |
| input capacitance CIN (fF) | 5.046 | 4.882 | 1.034 |

Goals:

- area: goal <= 15 sites, measured 16.00 sites: missed (listed in FIGURES-PENDING.md)
- worst delay, 5 fF: goal <= sky130_fd_sc_hd__fa_1 (619.0 ps), measured 560.8 ps (0.906x): met
- worst delay, 20 fF: goal <= sky130_fd_sc_hd__fa_1 (724.8 ps), measured 667.2 ps (0.920x): met

Conditions:

- corner tt_025C_1v80: process tt, 25 C, 1.80 V
- input slew 0.1 ns (20-80 %, linear ramp), ideal sources; 5 and 20 fF on each output
- both cells extracted by the same Magic script, parasitics: C only (no resistance)
- delay: 50 % input to 50 % output, worst of rise and fall and of every side-input state; transition: 20-80 % output time, worst of every switching toggle
- energy per output transition: the energy drawn from VPWR (with VPB) over all 24 single-input toggles (each input from each state, both directions) divided by the 36 output transitions they cause (36 for sky130_fd_sc_hd__fa_1); includes charging the output load
- leakage: supply power at the DC operating point, averaged over every input state
- input capacitance: charge the input source delivers during a toggle of that input (until the next toggle) over the supply voltage, averaged over every toggle of the input
