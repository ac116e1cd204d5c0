# Test cases

These inputs are written by the project. Each log is the output of the deck of the same name, made with `ngspice -b op_NAME.sp > op_NAME.log 2>&1` under ngspice 45, and the tests rerun every deck to check that the log still matches the simulator.
show_bias.txt is written by its deck itself (`ngspice -b show_bias.sp`), and is checked the same way.
wake_hold.sp has no log: the tests run it and read the wake.raw that it writes.

| File | Contents |
|---|---|
| op_clean.sp | exponential sink whose operating point converges directly |
| op_gmin.sp | steeper sink that needs dynamic gmin stepping |
| op_source.sp | steeper still, gmin stepping fails and source stepping completes |
| op_tranop.sp | the same sink with both steppings turned off, so the operating point comes from a transient |
| op_fail.sp | sink with no DC solution, where every fallback fails |
| garbled.s2p | Touchstone file of the RC network in test_sparams.py with one row cut short |
| show_bias.sp | transistors named as the kit names them under xdut.xbias, the vcas source on another PMOS model, the wide NMOS as two units with one drawn the other way round, a shorted dummy, and a core device with a bias device's instance name |
| show_bias.txt | the vds and vdsat of every transistor of show_bias.sp, printed by show with altshow set |
| wake_hold.sp | pin, M1 current, hold and ibias of a wake bench as sources, with ibias peaking at 0.7 V and 0.35 V while hold is high and settling at 0.8 V once hold is low |
| fault_netlist.spice | a cascode with a two-unit MIM bank, a coil, a bare inductor and a resistor found by its nodes, edited by the fault cases |
| fault_list.toml | faults of the self-test campaign's form on fault_netlist.spice: each kind of edit, and five that must be refused (an unknown element, a missing file, a terminal that the element lacks, a finger count that is not whole, a miscounted bank) |
