.include pwm_sum.spice
.include pwm_cmp.spice

.subckt pwm_core lfp lfn inp inn tri tref out ib vdd vss
xsum lfp lfn inp inn tri tref cp cn vdd vss pwm_sum
xcmp cp cn out ib vdd vss pwm_cmp
.ends pwm_core
