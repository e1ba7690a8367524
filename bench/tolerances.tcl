# The independent bench's own agreement limits (not sign-off values; those stay in spec/signoff.tcl).
# Each limit is |liberty - bench| <= max(rel * bench, abs).
#
# delay, transition: 10 % or 3 ps. Two honest benches on the same netlist differ by a few per cent
#   (time step, interpolation, the side-input state a table stands for); a factor of 2, a swapped
#   rise/fall (the bench picks points where rise and fall differ by more than twice this) or min-for-max
#   are 50 % or more. 3 ps keeps the fastest figures (~20 ps transitions) from failing on rounding.
# capacitance: 15 %. An input's charge depends on the side-input state and on which output switches
#   (Miller); the Liberty holds one figure per pin and edge. A doubled figure is 100 % off.
# internal power: 20 % or 0.5 fJ. Energy is an integral of a supply current over a window whose ends,
#   leakage subtraction and the split of the load's CV^2 differ between benches; doubled is 100 % off.
#   0.5 fJ is well under 10 % of an output toggle of this library's cells (tens of fJ).
# leakage: 30 %. Sub-threshold current is exponential in Vth and temperature, so solver tolerances and
#   the summing of bulk currents move it by tens of per cent; doubled is 100 % off.
# max_transition: equal to the spec's limit within 1e-6 (a written figure, not a measurement).
# max_capacitance: never above the spec's ceiling for the cell's drive (1e-5 relative: a written
#   figure of 7 digits). The worst output transition simulated at max_capacitance with the largest slew
#   index, over every input and side state, must be max_transition within the transition limit where
#   max_capacitance is below the ceiling (it is the load at which the cell reaches max_transition: the
#   smallest load index written instead gives a fraction of it), and at most max_transition * (1 +
#   transition rel) where it is the ceiling: the cell must drive the load it claims with an output slew
#   the next input accepts, with the same allowance for model difference as any other transition.
dict set tol delay        {rel 0.10 abs 0.003}
dict set tol transition   {rel 0.10 abs 0.003}
dict set tol capacitance  {rel 0.15 abs 0.0}
dict set tol power        {rel 0.20 abs 0.0005}
dict set tol leakage      {rel 0.30 abs 0.0}
dict set tol limit_exact  {rel 1e-6 abs 0.0}
dict set tol maxcap_ceiling {rel 1e-5 abs 0.0}

# The two table positions checked for every arc, 1-based (index_1 = input slew, index_2 = load):
# (2,2) is a fast edge at a light load, (5,4) a slow input edge at a medium load, where the
# input-slew term dominates and rise and fall differ most.
set points {{2 2} {5 4}}
