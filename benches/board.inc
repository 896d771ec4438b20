* BOND WIRES
lvdd vdd_pad vdd_bond 1n
rvdd vdd_bond vdd 0.1
lvss vss vss_bond 1n
rvss vss_bond 0 0.1
* PVDD and PVSS have two pads each.
lpvdd1 pvdd_pad pvdd_bond1 1n
rpvdd1 pvdd_bond1 pvdd 0.1
lpvdd2 pvdd_pad pvdd_bond2 1n
rpvdd2 pvdd_bond2 pvdd 0.1
lpvss1 pvss pvss_bond1 1n
rpvss1 pvss_bond1 0 0.1
lpvss2 pvss pvss_bond2 1n
rpvss2 pvss_bond2 0 0.1

* BIAS CURRENT
iibias vdd_pad ibias 10u

* CARRIER CLOCK
vclkc clkc_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclkc clkc_src clkc 50

* SIGNAL SOURCE IMPEDANCE
rinp inp_src inp 100
rinn inn_src inn 100
ren en_src en 50

* PIN CAPACITANCE
* Pad, protection and route, about 1 pF on every input pin. It also rounds the corners of the
* ideal source edges.
cpin_clkc clkc 0 1p
cpin_en en 0 1p
cpin_inp inp 0 1p
cpin_inn inn 0 1p

* RECEIVER
rrecv outp recv 16
lrecv recv outn 44u

xdut inp inn ibias clkc en outp outn vdd vss pvdd pvss varpwm

* TIMESTEP GUARD
* High-impedance digital probes on the comparator output and both legs. Each threshold crossing
* makes ngspice place a timepoint on the edge, so no step straddles the comparator-to-bridge
* cascade, which otherwise ends the run with 'timestep too small'.
abridge_guard [xdut.cmp outp outn] [guard_cmp guard_outp guard_outn] guard_bridge
.model guard_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
