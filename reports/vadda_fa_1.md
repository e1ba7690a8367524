# vadda_fa_1 beside sky130_fd_sc_hd__fa_1

Measured by scripts/figures on one bench (scripts/sim/bench.tcl), the two cells in the same way; parasitics: C only.

| figure | vadda_fa_1 | sky130_fd_sc_hd__fa_1 | vadda_fa_1 / sky130_fd_sc_hd__fa_1 |
|---|---|---|---|
| area (sites of 0.46 um) | 16.00 | 16.00 | 1.000 |
| worst delay, 5 fF (ps) | 579.9 | 619.0 | 0.937 |
| worst delay, 20 fF (ps) | 686.3 | 724.8 | 0.947 |
| delay A->COUT, 5 fF (ps) | 413.0 | 478.8 | 0.863 |
| delay A->SUM, 5 fF (ps) | 558.2 | 619.0 | 0.902 |
| delay B->COUT, 5 fF (ps) | 429.9 | 450.8 | 0.954 |
| delay B->SUM, 5 fF (ps) | 579.9 | 589.8 | 0.983 |
| delay CIN->COUT, 5 fF (ps) | 385.3 | 421.0 | 0.915 |
| delay CIN->SUM, 5 fF (ps) | 522.8 | 561.5 | 0.931 |
| delay A->COUT, 20 fF (ps) | 504.7 | 576.9 | 0.875 |
| delay A->SUM, 20 fF (ps) | 664.9 | 724.8 | 0.917 |
| delay B->COUT, 20 fF (ps) | 521.6 | 548.9 | 0.950 |
| delay B->SUM, 20 fF (ps) | 686.3 | 695.8 | 0.986 |
| delay CIN->COUT, 20 fF (ps) | 477.5 | 518.8 | 0.920 |
| delay CIN->SUM, 20 fF (ps) | 630.9 | 666.1 | 0.947 |
| output transition COUT, 5 fF (ps) | 85.2 | 91.8 | 0.928 |
| output transition SUM, 5 fF (ps) | 93.0 | 97.9 | 0.950 |
| output transition COUT, 20 fF (ps) | 230.2 | 230.8 | 0.997 |
| output transition SUM, 20 fF (ps) | 232.0 | 232.4 | 0.998 |
| energy per output transition, 5 fF (fJ) | 21.80 | 21.74 | 1.003 |
| leakage, average of 8 states (pW) | 36.40 | 37.00 | 0.984 |
| input capacitance A (fF) | 6.433 | 7.359 | 0.874 |
| input capacitance B (fF) | 7.131 | 6.387 | 1.117 |
| input capacitance CIN (fF) | 5.173 | 4.882 | 1.060 |

Goals:

- area: goal <= 15 sites, measured 16.00 sites: missed (listed in FIGURES-PENDING.md)
- worst delay, 5 fF: goal <= sky130_fd_sc_hd__fa_1 (619.0 ps), measured 579.9 ps (0.937x): met
- worst delay, 20 fF: goal <= sky130_fd_sc_hd__fa_1 (724.8 ps), measured 686.3 ps (0.947x): met

Conditions:

- corner tt_025C_1v80: process tt, 25 C, 1.80 V
- input slew 0.1 ns (20-80 %, linear ramp), ideal sources; 5 and 20 fF on each output
- both cells extracted by the same Magic script, parasitics: C only (no resistance)
- delay: 50 % input to 50 % output, worst of rise and fall and of every side-input state; transition: 20-80 % output time, worst of every switching toggle
- energy per output transition: the energy drawn from VPWR (with VPB) over all 24 single-input toggles (each input from each state, both directions) divided by the 36 output transitions they cause (36 for sky130_fd_sc_hd__fa_1); includes charging the output load
- leakage: supply power at the DC operating point, averaged over every input state
- input capacitance: charge the input source delivers during a toggle of that input (until the next toggle) over the supply voltage, averaged over every toggle of the input
