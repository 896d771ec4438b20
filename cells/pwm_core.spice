.include pwm_sum.spice
.include pwm_cmp.spice

.subckt pwm_core lfp lfn inp inn tri tref out ib vdd vss
xsum lfp lfn inp inn tri tref cp cn vdd vss pwm_sum
* The first-stage outputs are nets of the core, so the whole-circuit benches' step hint finds them
* under the same names in the schematic and in the extracted layout.
xcmp cp cn out ib vdd vss load_p load_n pwm_cmp
.ends pwm_core
