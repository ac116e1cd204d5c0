* duflna top level
.subckt duflna rfin rfout src vddrf vdd gndrf vss sleep
xcoils rfin gin vddrf drain vss lna_coils
xdie gin drain rfout src vddrf gndrf vdd vss sleep lna_die
.ends duflna
