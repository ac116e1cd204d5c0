kit-like transistors under xdut.xbias, listed by show with altshow
* each kit transistor is a subcircuit around one element named after its model, here on
* ngspice's own bsim4 so that the deck runs without the kit
.model nch nmos level=54 version=4.5
.model pch pmos level=54 version=4.5

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
msky130_fd_pr__nfet_01v8 d g s b nch w={w * 1e-6} l={l * 1e-6}
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1
msky130_fd_pr__pfet_01v8_lvt d g s b pch w={w * 1e-6} l={l * 1e-6}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
msky130_fd_pr__pfet_01v8 d g s b pch w={w * 1e-6} l={l * 1e-6}
.ends

* xcas_source has the other pmos model, xn_wide is drawn as two units with its source and drain
* the other way round in one, and a shorted dummy sits beside the pmos
.subckt bias vdd vss vcas
xn_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
xn_wide pgate ngate source vss sky130_fd_pr__nfet_01v8 w=16 l=1
xn_wide_unit source ngate pgate vss sky130_fd_pr__nfet_01v8 w=16 l=1
xdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2
rset source vss 2k
xp_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2
xp_mirror ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=2
xp_bias ibias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2
rbias ibias vss 5k
xcas_sink pcas ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1
xcas_source vcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1
rlevel vcas vss 62k
.ends

* a core device of the same instance name as a bias one
.subckt core vdd vss vcas
xn_diode vdd vcas vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends

.subckt die vdd vss
xbias vdd vss vcas bias
xcore vdd vss vcas core
.ends

vsupply vdd 0 1.8
xdut vdd 0 die
.nodeset v(xdut.xbias.ngate)=0.6 v(xdut.xbias.pgate)=1.1

.control
set num_threads=1
op
set altshow
show m : vds vdsat > show_bias.txt
.endc
.end
