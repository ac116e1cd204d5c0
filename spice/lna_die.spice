* lna_die: the drawn bias and core with their straps, pins at the coil terminals and pads

.subckt lna_die gin drain rfout src vddrf gndrf vdd vss sleep rail ngate
xbias vdd vss sleep ibias vcas slp hold rail ngate lna_bias
xcore gin drain rfout src vddrf gndrf vss ibias vcas slp hold lna_core
.ends lna_die
