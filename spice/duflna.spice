* duflna top level
.subckt duflna rfin rfout src vddrf vdd gndrf vss sleep
xcoils rfin gin vddrf drain vss lna_coils
xbias vdd vss sleep ibias vcas slp hold lna_bias
xcore gin drain rfout src vddrf gndrf vss ibias vcas slp hold lna_core
.ends duflna
