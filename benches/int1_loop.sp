int1 OTA loop gain in its integrator network, differential and common mode

.include ../cells/int1.spice

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
ibias vdd ib dc 10u

* INPUTS AT MID-SUPPLY THROUGH THE SOURCE RESISTANCE
rsourcep mid inp 100
rsourcen mid inn 100

* INT1 OPENED AT THE OTA OUTPUTS
xnet inp inn legp legn outp outn gp gn sense 0 vdd 0 int1_net
xota gp gn otap otan sense ib vdd 0 int1_ota

* Middlebrook probe. The series sources and the shunt currents are switched
* on in turn by alter in the control block.
vprobep outp otap dc 0 ac 0
vproben outn otan dc 0 ac 0
iprobep 0 otap dc 0 ac 0
iproben 0 otan dc 0 ac 0

* INT2 INPUT AS LOAD, R2 TO ITS VIRTUAL GROUND
xloadp1 outp loadp 0 rppd w=0.5u l=97.8u b=3
xloadp2 loadp mid 0 rppd w=0.5u l=97.8u b=3
xloadn1 outn loadn 0 rppd w=0.5u l=97.8u b=3
xloadn2 loadn mid 0 rppd w=0.5u l=97.8u b=3

* Leg hold, as in the noise bench. It closes the DC loop at 0.04 Hz and holds
* the legs at AC ground above it.
eholdp holdp mid outn outp 0.5
eholdn holdn mid outp outn 0.5
rholdp holdp legp 100k
rholdn holdn legn 100k
choldp legp mid 100u
choldn legn mid 100u

.save v(outp) v(outn) v(otap) v(otan) i(vprobep) i(vproben)

.control
op

* differential, voltage then current
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
alter @vproben[acphase] = 180
ac dec 20 10 1g
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 20 10 1g

* common mode, voltage then current
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 0
ac dec 20 10 1g
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 0
ac dec 20 10 1g

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -(ac1.v(otap) - ac1.v(otan)) / (ac1.v(outp) - ac1.v(outn))
let idm = -(ac2.i(vprobep) - ac2.i(vproben)) / 2
let ti = (1 - idm) / idm
let tdm = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac3.v(otap) + ac3.v(otan)) / (ac3.v(outp) + ac3.v(outn))
let icm = -(ac4.i(vprobep) + ac4.i(vproben)) / 2
let ti = (1 - icm) / icm
let tcm = (tv * ti - 1) / (tv + ti + 2)

let dm_db = db(tdm)
let dm_phase = 180 / pi * cph(tdm)
let cm_db = db(tcm)
let cm_phase = 180 / pi * cph(tcm)
meas ac dm_fu when dm_db = 0 fall = last
meas ac dm_at_fu find dm_phase at = dm_fu
meas ac cm_fu when cm_db = 0 fall = last
meas ac cm_at_fu find cm_phase at = cm_fu
let dm_pm_deg = 180 + dm_at_fu
let cm_pm_deg = 180 + cm_at_fu
let dm_fu_mhz = dm_fu / 1e6
let cm_fu_mhz = cm_fu / 1e6
print dm_pm_deg cm_pm_deg dm_fu_mhz cm_fu_mhz
.endc
