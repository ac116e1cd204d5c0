# Test cases

These inputs are written by the project. Each log is the output of the deck of the same name, made with `ngspice -b op_NAME.sp > op_NAME.log 2>&1` under ngspice 45, and the tests rerun every deck to check that the log still matches the simulator.

| File | Contents |
|---|---|
| op_clean.sp | exponential sink whose operating point converges directly |
| op_gmin.sp | steeper sink that needs dynamic gmin stepping |
| op_source.sp | steeper still, gmin stepping fails and source stepping completes |
| op_tranop.sp | the same sink with both steppings turned off, so the operating point comes from a transient |
| op_fail.sp | sink with no DC solution, where every fallback fails |
| garbled.s2p | Touchstone file of the RC network in test_sparams.py with one row cut short |
