* fault cases: a cascode with a bank, a coil and a bare inductor

.subckt stage gin drain rfout src vddrf gndrf vss vcas
xm1 mid gate src vss sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=100 ad=57.75 as=59.78 pd=383 ps=398.16 $ input device
xm2 drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=100 ad=90.48 as=87 pd=654.16 ps=629
xcb gin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xriso bias gate vss sky130_fd_pr__res_high_po w=0.35 l=17.8
xcdec1 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec2 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xld vddrf drain vss lna_coil_winding l=4.6n cs=50f q={coil_q}
lsrc 0 src {1.15*lmm}
rsense vddrf tank 5
.ends stage
