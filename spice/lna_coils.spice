* lna_coils: on-chip gate and drain coils

.subckt lna_coils rfin gin vddrf drain vss
xlg rfin gin vss lna_coil_winding l=7.6n cs=80f q={coil_q} $ tuned to Im(Z11) of the extracted stage with the rfin wire
xld vddrf drain vss lna_coil_winding l=4.6n cs=50f q={coil_q} $ 530 ohm tank at coil_q 7.7, centred on the extracted drain
.ends lna_coils

* l is the inductance at 2.4 GHz and q the ratio of reactance to resistance there. The two r-l
* sections (corners 0.6 and 6 GHz) make the loss rise as sqrt(f) within 16% from 0.1 to 10 GHz.
.subckt lna_coil_winding a b sub l=1n cs=50f q=8
.param w24 = 15.0796e9
.param r24 = {w24*l/q}
csa a sub {cs/2}
lmain a n1 {l*(1-0.730/q)}
rdc n1 n2 {0.2218*r24}
rlow n2 n3 {0.5739*r24}
llow n2 n3 {0.5739*r24/3.7699e9}
rhigh n3 b {1.7257*r24}
lhigh n3 b {1.7257*r24/3.7699e10}
csb b sub {cs/2}
.ends lna_coil_winding
