int1 input-referred noise, 20 Hz to 20 kHz

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
ibias vdd ib dc 10u

* BALANCED SOURCE, 100 ohm PER SIDE
vin sourcep mid dc 0 ac 1
esourcen sourcen mid sourcep mid -1
rsourcep sourcep inp 100
rsourcen sourcen inn 100

* DEVICE UNDER TEST
xdut inp inn legp legn outp outn ib 0 vdd 0 int1

* INT2 INPUT AS LOAD, R2 TO ITS VIRTUAL GROUND
xloadp1 outp loadp 0 rppd w=0.5u l=97.8u b=3
xloadp2 loadp mid 0 rppd w=0.5u l=97.8u b=3
xloadn1 outn loadn 0 rppd w=0.5u l=97.8u b=3
xloadn2 loadn mid 0 rppd w=0.5u l=97.8u b=3

* Leg hold. The legs follow the output difference at DC only, so the operating
* point is defined, while 100 uF puts the pole at 0.04 Hz and the legs at AC
* ground in band.
eholdp holdp mid outn outp 0.5
eholdn holdn mid outp outn 0.5
rholdp holdp legp 100k
rholdn holdn legn 100k
choldp legp mid 100u
choldn legn mid 100u

* No .save in this deck. With one, ngspice keeps no noise vectors and skips
* the analysis.

.control
op
noise v(outp,outn) vin dec 20 20 20k 1
setplot noise2

* vin carries half of the differential input
let in_uvrms = 2e6 * inoise_total
let hold = sqrt(inoise_total_rholdp^2 + inoise_total_rholdn^2)
let dcpath_share_pct = 100 * hold / inoise_total
print in_uvrms dcpath_share_pct
.endc
