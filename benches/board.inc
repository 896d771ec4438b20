* SOLVER SETTINGS OF THE WHOLE-CIRCUIT RUNS
* KLU, added to the header's gear, reltol 1e-4 and xtrtol 7. It took the same Newton path as the
* default sparse solver (5,787 against 5,790 iterations a simulated microsecond, idle at tt from
* 8 us to 14 us) at less CPU an iteration (3.2 ms against 5.4 ms over the robustness sweeps' 41 us
* idle runs at tt, each on a loaded machine). It breaks .noise, so it stands here and not in the
* project's options. A looser chgtol saved iterations but stopped runs at EN and CLKC edges
* (Design failures, step hint and solver settings).
.option klu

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

* STEP HINT
* An isolated node that follows the comparator's first stage and loads nothing. Within about
* 30 mV of the first stage's crossing it oscillates, so its truncation error keeps the step short
* from well before the comparator's output stage starts to move until the legs have switched.
* Large steps there let Newton diverge in the kit's MOS model, which has no voltage limiting. The
* window sits on the first stage's own crossing, so the comparator's offset does not move it. It
* is held flat while the sequencer's bias_en is low, because the unbiased first stage then rests
* at zero difference. Held by EN instead, it went flat while the loop still ran for up to a
* carrier period after EN fell, and the startup bench stopped there at ff_cold.
bhint hint 0 v=sin((v(xdut.xcore.load_p) - v(xdut.xcore.load_n))/2m)*exp(-((v(xdut.xcore.load_p) - v(xdut.xcore.load_n))/20m)**2)*(1 + tanh((v(xdut.bias_en) - {vdd/2})/20m))/2
chint hint 0 100p

* The sine's third derivative vanishes at its peaks, so the truncation error lets the step grow
* there. A cosine on its own node fills those gaps. Without it the idle deck of mismatch sample 2
* on the extracted core stopped at 30.754 us, where the comparator output left its rail with the
* sine at its peak.
bhint_cos hint_cos 0 v=cos((v(xdut.xcore.load_p) - v(xdut.xcore.load_n))/2m)*exp(-((v(xdut.xcore.load_p) - v(xdut.xcore.load_n))/20m)**2)*(1 + tanh((v(xdut.bias_en) - {vdd/2})/20m))/2
chint_cos hint_cos 0 100p
