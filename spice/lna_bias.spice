.subckt lna_bias vdd vss sleep ibias vcas slp hold

* sleep buffer
xpad_pullup sleep vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 uA into a pad held low
xbuffer_p awake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbuffer_n awake sleep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter
xdriver_p slp awake vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 50 fF of pull-down gates
xdriver_n slp awake vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 50 fF of pull-down gates

* beta multiplier
* k = 16 divides the pair's channel-length modulation by three, so moderate lengths hold the
* supply row while the gate lines stay small enough to settle inside the wake time
xn_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 25 uA near 0.15 V overdrive
xn_wide pgate ngate source vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=8 ad=33.4 as=41.8 pd=138 ps=172 $ k = 16
xr_set source vss vss sky130_fd_pr__res_high_po w=1 l=15 $ sets gm, 150 uA ibias at tt
* the pmos pair and the output mirror are 8 um long, because at l = 2 their output conductance
* moved m1's current by 15%/V of supply and set most of the 1 MHz ripple sideband
xp_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 nf=2 ad=3.48 as=6.96 pd=25.2 ps=50.4 $ lvt fits 1.595 V at ss_cold
xp_mirror ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 nf=2 ad=3.48 as=6.96 pd=25.2 ps=50.4 $ drain moves with vdd, long for its gds

* outputs
xp_bias ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=8 nf=12 ad=20.9 as=24.4 pd=156 ps=182 $ 6 times the reference, long for its gds

* cascode gate
* vcas copies the thick m2's vgs on top of a resistor, so m1's vds follows the reference current,
* 0.25 V at ss_cold where the supply is shortest and 0.5 V at ff_hot. A diode level left vcas
* at 1.6 V with a thick m2, beyond what the vcas source can reach at 1.595 V.
* its source has a pmos pair of its own at a quarter of the density, because a pgate mirror
* runs out of headroom at ss_hot with vcas this high.
xcas_sink pcas ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the reference
xcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=8.7 pd=50.4 ps=63 $ low vdsat
xcas_source vcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=4 ad=6.96 as=8.7 pd=50.4 ps=63
xcas_sleep pcas awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xcas_replica vcas vcas stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ m2's current density
xcas_level stack vss vss sky130_fd_pr__res_high_po w=0.35 l=17.5 $ m1's vds from replica and sense current, 0.25 V at ss_cold

* wake sequencing
* ibias is released only once the thick replica carries half of its source current, because a
* thick mbc needs about 1.1 V of vcas and a thin inverter on vcas freed ibias some 60 ns early.
* The sense device copies the replica on the same stack and works against half the source
* current, and the weak device on vcas holds ready high while vcas is low.
xready_p ready vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, off with vcas up
xready_ref ready pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 ad=3.48 as=6.96 pd=25.2 ps=50.4 $ half of xcas_source
xready_n ready vcas stack vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=0.5 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ replica copy
xsquare_p ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsquare_n ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, ready sits at the stack level
xhold_p hold ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xhold_n hold ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter

* start-up
xstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the old kick, as the long pmos put four times the gate area on pgate
xsense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ copy of xn_diode
xkick_pullup kick slp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt still conducts at ss_cold
xkick_clamp kick slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* sleep switches
xsleep_p pgate awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsleep_n ngate slp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* supply decoupling, 18 pF in ten units of the largest MIM
* a 0 dBm input rings the die's vss by 0.1 V, and without these the bias and sleep devices saw
* 2.0 V across them at tt
xdecouple1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna_bias
