* package: bondwires and pads between the board and the die

.subckt package in out vddrf_b vdd_b sleep_in test_b rfin rfout src vddrf vdd gndrf vss sleep test
.param lmm = 0.9n
.param qw = 20
.param w24 = 15.0796e9
.param kpad = 0.15
.param kpair = 0.3

* wires in pad-ring order, each written from its package end
* vss is three short down-bonds because m1's body sits on it. With two 1 mm wires the
* drain-side substrate current fed back through the body and Rollett K fell to 1.03 at ff_hot.
lsleep sleep_in w1 {1.0*lmm*(1-0.730/qw)}
xsleep w1 sleep bondwire_loss r24={w24*1.0*lmm/qw}
lvdd vdd_b w2 {1.0*lmm*(1-0.730/qw)}
xvdd w2 vdd bondwire_loss r24={w24*1.0*lmm/qw}
lvss1 0 w3 {0.6*lmm*(1-0.730/qw)}
xvss1 w3 vss bondwire_loss r24={w24*0.6*lmm/qw}
lvss2 0 w4 {0.6*lmm*(1-0.730/qw)}
xvss2 w4 vss bondwire_loss r24={w24*0.6*lmm/qw}
lvss3 0 w5 {0.6*lmm*(1-0.730/qw)}
xvss3 w5 vss bondwire_loss r24={w24*0.6*lmm/qw}
lrfin in w6 {1.1*lmm*(1-0.730/qw)}
xrfin w6 rfin bondwire_loss r24={w24*1.1*lmm/qw}
lsrc1 0 w7 {1.15*lmm*(1-0.730/qw)}
xsrc1 w7 src bondwire_loss r24={w24*1.15*lmm/qw}
lsrc2 0 w8 {1.15*lmm*(1-0.730/qw)}
xsrc2 w8 src bondwire_loss r24={w24*1.15*lmm/qw}
lgndrf1 0 w9 {0.8*lmm*(1-0.730/qw)}
xgndrf1 w9 gndrf bondwire_loss r24={w24*0.8*lmm/qw}
lgndrf2 0 w10 {0.8*lmm*(1-0.730/qw)}
xgndrf2 w10 gndrf bondwire_loss r24={w24*0.8*lmm/qw}
lrfout out w11 {1.1*lmm*(1-0.730/qw)}
xrfout w11 rfout bondwire_loss r24={w24*1.1*lmm/qw}
lvddrf vddrf_b w12 {1.0*lmm*(1-0.730/qw)}
xvddrf w12 vddrf bondwire_loss r24={w24*1.0*lmm/qw}
ltest test_b w13 {1.0*lmm*(1-0.730/qw)}
xtest w13 test bondwire_loss r24={w24*1.0*lmm/qw}

* neighbour coupling
k1 lsleep lvdd {kpad}
k2 lvdd lvss1 {kpad}
k3 lvss1 lvss2 {kpair}
k4 lvss2 lvss3 {kpair}
k5 lvss3 lrfin {kpad}
k6 lrfin lsrc1 {kpad}
k7 lsrc1 lsrc2 {kpair}
k8 lsrc2 lgndrf1 {kpad}
k9 lgndrf1 lgndrf2 {kpair}
k10 lgndrf2 lrfout {kpad}
k11 lrfout lvddrf {kpad}
k12 lvddrf ltest {kpad}

* pads, returned to the substrate
csleep sleep vss 60f
cvdd vdd vss 60f
crfin rfin vss 60f
csrc src vss 60f
cgndrf gndrf vss 60f
crfout rfout vss 60f
cvddrf vddrf vss 60f
ctest test vss 60f
.ends package

* skin loss of one wire, rising as sqrt(f) and equal to r24 at 2.4 GHz. It adds 0.730 r24/w24
* of inductance at 2.4 GHz, which the series inductors above leave out.
.subckt bondwire_loss a b r24=0.3
rdc a n1 {0.2218*r24}
rlow n1 n2 {0.5739*r24}
llow n1 n2 {0.5739*r24/3.7699e9}
rhigh n2 b {1.7257*r24}
lhigh n2 b {1.7257*r24/3.7699e10}
.ends bondwire_loss
