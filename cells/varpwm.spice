.subckt varpwm inp inn ibias clkc en outp outn vdd vss pvdd pvss
xseq en clkc run hold bias_en vdd vss sequencer
xbias ibias bias_en ib1 ib2 ib3 ib4 vdd vss bias
xint1 inp inn outp outn int1p int1n ib1 hold vdd vss int1
xint2 int1p int1n lfp lfn ib2 hold vdd vss int2
xcarrier clkc tri tref ib3 bias_en hold vdd vss carrier
xcore lfp lfn inp inn tri tref cmp ib4 vdd vss pwm_core
xbridge cmp run outp outn vdd vss pvdd pvss bridge
xdecap vdd vss decap

* WIRE LOADS
* Estimated at 0.1 fF/um over about 200 um of route between blocks. The wiring inside pwm_core
* comes from its extracted layout, so none of these stands for it.
xw1 int1p vss cparasitic c=20f
xw2 int1n vss cparasitic c=20f
xw3 lfp vss cparasitic c=20f
xw4 lfn vss cparasitic c=20f
xw5 tri vss cparasitic c=30f
xw6 tref vss cparasitic c=30f
xw7 cmp vss cparasitic c=15f
xw8 ib1 vss cparasitic c=20f
xw9 ib2 vss cparasitic c=20f
xw10 ib3 vss cparasitic c=20f
xw11 ib4 vss cparasitic c=20f
* Rf taps the legs at the pads, 300 um across the bridge
xw12 outp vss cparasitic c=60f
xw13 outn vss cparasitic c=60f
xw14 inp vss cparasitic c=40f
xw15 inn vss cparasitic c=40f
* Sequencer outputs. hold runs to both integrators.
xw16 run vss cparasitic c=20f
xw17 hold vss cparasitic c=30f
xw18 bias_en vss cparasitic c=20f
.ends varpwm
