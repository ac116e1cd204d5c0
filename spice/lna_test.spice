* lna_test: production self-test, the zero-lag correlation of the output voltage and the supply
* current (Low-Power In-Circuit Testing of a LNA, section II), read as a current at the test pin

.subckt lna_test vddrf tank rfout gndrf rail ngate vss test

* supply-current sensor
* the vddrf feed passes the sense resistor from the pad to the tank's decoupled node; the pair's
* sources sit across it, so the output side carries the reference times exp(i_dd r / (n ut))
xsense vddrf tank sky130_fd_pr__res_generic_po w=48 l=3 $ 3 ohm: its share of the tank's rf return costs 0.04 dB of s21
xs_sink s_casc ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reference sink
xs_cascode sgate rail s_casc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ takes sgate's swing off the thin sink, off asleep
xs_ref sgate sgate tank tank sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=112.9 ps=135.5 $ 100 um2 for matching
xs_out sout sgate vddrf vddrf sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=112.9 ps=135.5 $ same size
xi2_diode sout sout vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_mirror c2 sout vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ i2 onto the rail side

* output detector
xd_sink pd ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd_pd pd pd rail rail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd_pm dbias pd rail rail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd_rep dbias dbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ replica of the detector
xd_bias dbias dgate vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 160 kohm, 6 ns with the gate's 38 fF
xd_mim dgate rfout sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 $ 30 fF, 2.2 kohm on rfout
xd_det c1 dgate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ subthreshold, small gate

* correlator
* the cell of Fig. 3: diodes xc1 and xc2 take i1 and i2, xc3 in triode and xc4 saturated give
* i_o = i1 i2 r31 r42 / (i1 r31 + i2 r42)
xc1 c1 c1 rail rail sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2 c2 c2 rail rail sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc3 cx c1 rail rail sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ r31 = 1
xc4 co c2 cx rail sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ r42 = 1.5
xc1_filter c1 rail sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against the carrier
xo_diode co co vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo_filter co vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
xo_out test co vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ current to the pin
.ends lna_test
