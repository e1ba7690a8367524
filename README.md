# Vadda

Vadda is an open arithmetic standard-cell library for SKY130 (sky130A), drawn to abut
`sky130_fd_sc_hd`: rows 2.72 um on the 0.46 um `unithd` site, 0.48 um met1 rails, signal pins
on li1, devices `nfet_01v8` and `pfet_01v8_hvt`, the kit's own tap cells. Its first target is
the simplified carry-save array multiplier of the seed paper (`../shared/seeds/`); the first
cell is `vadda_fa_1`, the 28-transistor mirror full adder, signed off and routed in a 4x4 block.

## On a fresh machine

    make        # every view of every cell, sign-off, the 4x4 block
    make test   # the tests; ends with `N passed, N failed`

Both need the machine's EDA tools (Magic, Netgen, KLayout, ngspice, Icarus Verilog, OpenSTA,
OpenROAD-flow-scripts in `$FLOW_HOME`) and the kit in `$PDK_ROOT` (default `/opt/pdk`, `PDK=sky130A`);
what Debian serves (tcllib) is installed when missing. `PDK=nokit make` stops with an error.
