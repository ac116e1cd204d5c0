* lna_core: cascode gain stage, mirror slice, tank tuning and tap

.subckt lna_core gin drain rfout src vddrf gndrf vss ibias vcas slp hold

* input pair
xm1 mid gate src vss sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=100 ad=57.75 as=59.78 pd=383 ps=398.16 $ w_opt at 50 ohm, 3.5 um fingers
xm2 drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=100 ad=90.48 as=87 pd=654.16 ps=629 $ thick oxide takes the drain swing of a 0 dBm input

* mirror slice
* mbc copies m2 so that mb sees the vds of m1. A plain diode sits about 0.45 V higher, and
* drain-induced barrier lowering then leaves m1 near 2 mA instead of 20 times ibias.
xmb mbdrain ibias vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 nf=5 ad=3.395 as=3.395 pd=22.94 ps=22.94 $ 1:20 slice of m1
xmbc ibias vcas mbdrain vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 $ 1:20 slice of m2
xcmb ibias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, filters mb noise

* gate feed
xriso ibias gate vss sky130_fd_pr__res_high_po w=0.35 l=17.8 $ 18.7 kohm, noise against wake time
xcb gin gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 55 ns wake at ss_hot

* cascode gate decoupling
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* drain tank and tap
xctune drain gndrf sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, centres the tank
xc1 drain rfout sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF, 460 ohm at the drain
xc2 rfout gndrf sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.73 pF
xrbleed rfout gndrf vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 31 kohm
* vddrf decoupling, 16 pF in nine units of the largest MIM, resonates with the wires near 1.1 GHz
xcdec1 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec2 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec3 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec4 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec5 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec6 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec7 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec8 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdec9 vddrf gndrf sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* sleep pull-downs
* ibias is held low until vcas is up, because the mirror slice sinks nothing while mbc is off.
* Both gates come from the pad's supply, which rings above 1.98 V under a strong input.
xmslb ibias hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ holds ibias near 0.1 V against all of its current at ff_hot
xmslc vcas slp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lna_core
