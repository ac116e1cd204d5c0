.subckt lna_bias vdd vss sleep ibias vcas slp hold rail ngate

* sleep input
* the pin is referred to the board's ground through its wire, so its resistor and the MIM to the
* die's vss keep the 2.4 GHz ringing between the two grounds off the buffer's gate
xsleep_series sleep sleep_inner vss sky130_fd_pr__res_high_po w=1 l=6 $ about 2 kohm
xsleep_filter sleep_inner vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 2 ns corner
xpad_pullup sleep_inner vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ an open pin sleeps, under 0.5 uA into a pin held low

* sleep logic on the pad supply
* thick oxide, because the rail is cut asleep and the die's vdd rings above 1.98 V under a strong input
xbuffer_p awake sleep_inner vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_n awake sleep_inner vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdriver_p slp awake vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the rail in a few ns
xdriver_n slp awake vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, the header opens over about 20 ns
xhold_awake_p hold awake vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold is high asleep
xhold_ready_p hold ready_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and until vcas is up, ahead of the rail on a supply ramp
xhold_awake_n hold awake hold_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_ready_n hold_stack ready_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local rail
* the header drops more than the ringing that passes the rail's RC, so no thin device sees the
* full 1.98 V, and cuts the rail asleep so that none is left across the supply
xheader rail slp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=150 l=0.5 nf=30 ad=21.75 as=23.2 pd=167.4 ps=178.7 $ 65 to 140 ohm over the corners
xbleeder rail slp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ rail to vss asleep

* beta multiplier
* k = 16 divides the pair's channel-length modulation by three, so moderate lengths hold the
* supply row while the gate lines stay small enough to settle inside the wake time
xn_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 25 uA near 0.15 V overdrive
xn_wide nwd ngate source vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=8 ad=33.4 as=41.8 pd=138 ps=172 $ k = 16
* the wide side's drain would otherwise ride the rail on pgate, and its output conductance put
* 8 mV of a 1 V ripple on ngate at ss_cold, which the cas_sink and the pmos pair carry on to
* vcas and ibias
xn_cascode pgate vb nwd vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=16 ad=9.28 as=10.4 pd=78.6 ps=88.1 $ lvt, so that vb a resistor above ngate holds the wide side beyond Vdsat
xr_set source vss vss sky130_fd_pr__res_high_po w=1 l=14.6 $ sets gm, 150 uA ibias at tt with the wide side cascoded
* the pmos pair and the output mirror are 8 um long, because at l = 2 their output conductance
* moved m1's current by 15%/V of supply and set most of the 1 MHz ripple sideband. They are
* 16 um a unit, because at 12 um the diode's vsg with low resistors at ss and 85 C left the
* wide side's cascode 27 mV inside its vdsat
xp_diode pgate pgate rail rail sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=2 ad=4.64 as=9.28 pd=33.2 ps=66.4 $ lvt fits 1.595 V at ss_cold
xp_mirror vb pgate rail rail sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=2 ad=4.64 as=9.28 pd=33.2 ps=66.4 $ long for its gds
xr_vb vb ngate vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ the cascodes' gate, which splits the room under pgate between the wide side and its cascode

* outputs
xp_bias ibias pgate rail rail sky130_fd_pr__pfet_01v8_lvt w=192 l=8 nf=12 ad=27.8 as=32.5 pd=204 ps=238 $ 6 times the reference, long for its gds

* cascode gate
* vcas copies the thick m2's vgs on top of a resistor, so m1's vds follows the reference current,
* 0.19 V at ss_cold where the supply is shortest and 0.36 V at ff_hot. A diode level left vcas
* at 1.6 V with a thick m2, beyond what the vcas source can reach at 1.595 V less the rail's drop.
* its source has a pmos pair of its own, because a pgate mirror runs out of headroom at ss_hot
* with vcas this high.
xcas_sink sink ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ the reference current, which sets how fast vcas charges at wake
xsink_cascode pcas vb sink vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.9 pd=20.6 ps=25.8 $ pcas rides the rail, and the sink's gds moved vcas with it
xcas_diode pcas pcas rail rail sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=16 ad=27.8 as=29.6 pd=202 ps=214 $ low vdsat
xcas_source vcas pcas rail rail sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=16 ad=27.8 as=29.6 pd=202 ps=214 $ 2 um long, its gds set most of vcas's move with the supply
xcas_replica vcas vcas stack vss sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=0.5 nf=1 ad=1.39 as=1.39 pd=10.2 ps=10.2 $ m2's current density
xcas_level stack vss vss sky130_fd_pr__res_high_po w=0.35 l=8.0 $ m1's vds from replica and sense current, 0.19 V at ss_cold; the cascoded sink no longer gains from DIBL

* wake sequencing
* ibias is released only once the thick replica carries a quarter of its source current, because
* a thick mbc needs about 1.1 V of vcas and a thin inverter on vcas freed ibias some 60 ns early.
* The sense pair, two copies of the replica on the same stack, works against half the source
* current, and a quarter once it has tripped. Two copies give a 4:1 margin, because the copies
* and the replica run in weak inversion at ss_cold, where 20 mV between two thick thresholds
* halves a current, and at 2:1 ready could settle above the square inverter's trip point with
* hold high. The weak device on vcas holds ready high while vcas is low.
xready_p ready vcas rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, off with vcas up
xready_ref ready pcas rail rail sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=8.7 pd=50.4 ps=63 $ a quarter of xcas_source
xready_extra ready_extra pcas rail rail sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=8.7 pd=50.4 ps=63 $ another quarter until ready trips
xready_switch ready ready_b ready_extra rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis against the dip of vcas as m1 turns on
xready_n ready vcas stack vss sky130_fd_pr__nfet_g5v0d10v5 w=9.6 l=0.5 nf=2 ad=2.78 as=2.78 pd=20.4 ps=20.4 $ two replica copies, one each side of it
xsquare_p ready_b ready rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsquare_n ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, ready sits at the stack level
xready_filter ready_b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF against ringing from vcas and from the hold gate's pmos
* a SLEEP pulse that ends before vcas is empty leaves the copies conducting, so they trip at once
* while the source is still off and the reference restarts; hold then waits for the start-up kick
* to end, since ibias freed under the kick's overdrive gave m1 2.3 to 3 times its current
xready_kick ready_b kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats xsquare_p while the kick is high

* start-up
xstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ at w = 4 it took pgate to 0.37 V at ff_cold, 0.93 V settled, and ibias to 0.8 V under hold
xsense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ copy of xn_diode
xkick_pullup kick vss rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt still conducts at ss_cold; short, so that the kick rises early and the weaker leg loses no wake time

* reset asleep
* pgate rides the rail through 17 pF of gate, so a rail left partly charged by a short sleep would
* wake the reference at a few percent of its current, where the sense device already holds the kick
* off and the loop takes microseconds to climb. Asleep pgate is held at the rail and ngate, the kick
* and ready_b at vss, so that every release starts from the state that the leg starts.
xreset_pgate pgate awake rail rail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ pulls 17 pF to the rail before it falls below the device's threshold
xreset_ngate ngate slp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_kick kick slp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the leg stays off asleep
xreset_ready ready_b slp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold stays high until vcas is up again
* vcas carries about 3 pF, which the core's 1 um switch empties far more slowly than the reset
* above clears ngate; a SLEEP pulse of 5 to 40 ns then restarted the reference with vcas still up,
* the sense copies tripped against a vcas source that was still off, and ibias was freed before
* mbc could conduct
xreset_vcas vcas slp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.3 ps=22.3 $ empties vcas in a few ns, four 2.5 um units

* rail decoupling, 18 pF in ten units of the largest MIM
xdecouple1 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple2 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple3 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple4 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple5 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple6 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple7 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple8 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple9 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple10 rail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends lna_bias
