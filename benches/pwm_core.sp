pwm_core delay against carrier slope and common mode, first driver stage as load

.param slope=1.0 shift=0
.param ramp={0.06/0.9} edge={0.12/(slope*0.3e6)}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ib 10u

* STIMULUS
* tri and tref move in opposite directions, so cp - cn ramps at 0.9 times their slope with a steady common mode.
* Moving the input and loop-filter pins by 125 mV shifts the comparator common mode by 50 mV.
vtri tri_source 0 pwl(0 {vdd/2-ramp} 200n {vdd/2-ramp} {2e-7+edge} {vdd/2+ramp} {4e-7+edge} {vdd/2+ramp} {4e-7+2*edge} {vdd/2-ramp})
vtref tref_source 0 pwl(0 {vdd/2+ramp} 200n {vdd/2+ramp} {2e-7+edge} {vdd/2-ramp} {4e-7+edge} {vdd/2-ramp} {4e-7+2*edge} {vdd/2+ramp})
vmid mid_source 0 {vdd/2+shift}
rtri tri_source tri 100
rtref tref_source tref 100
rinp mid_source inp 100
rinn mid_source inn 100
rlfp mid_source lfp 100
rlfn mid_source lfn 100

* DEVICE AND LOAD
xdut lfp lfn inp inn tri tref out ib vdd 0 pwm_core
xload_n stage out 0 0 sg13_lv_nmos w=1u l=0.13u
xload_p stage out vdd vdd sg13_lv_pmos w=2u l=0.13u

.save v(xdut.cp) v(xdut.cn) v(out) v(vdd)

.control
let rise = vector(6)
let fall = vector(6)
let k = 0
foreach s 1.0 1.3
  foreach m -0.125 0 0.125
    alterparam slope = $s
    alterparam shift = $m
    reset
    tran 0.05n 2u 0 0.1n
    let difference = v(xdut.cp) - v(xdut.cn)
    let output = v(out) - v(vdd) / 2
    meas tran cross_up when difference=0 rise=1
    meas tran out_up when output=0 rise=1
    meas tran cross_down when difference=0 fall=1
    meas tran out_down when output=0 fall=1
    let rise[k] = (out_up - cross_up) * 1e9
    let fall[k] = (out_down - cross_down) * 1e9
    let k = k + 1
    destroy all
  end
end

* FIGURES
* s10 and s13 name the slope factors, cmm50, cm0 and cmp50 the common-mode shifts in mV
let rise_s10_cmm50_ns = rise[0]
let rise_s10_cm0_ns = rise[1]
let rise_s10_cmp50_ns = rise[2]
let rise_s13_cmm50_ns = rise[3]
let rise_s13_cm0_ns = rise[4]
let rise_s13_cmp50_ns = rise[5]
let fall_s10_cmm50_ns = fall[0]
let fall_s10_cm0_ns = fall[1]
let fall_s10_cmp50_ns = fall[2]
let fall_s13_cmm50_ns = fall[3]
let fall_s13_cm0_ns = fall[4]
let fall_s13_cmp50_ns = fall[5]
let rise_spread_ns = vecmax(rise) - vecmin(rise)
let fall_spread_ns = vecmax(fall) - vecmin(fall)
let delay_max_ns = vecmax(rise)
if vecmax(fall) > delay_max_ns
  let delay_max_ns = vecmax(fall)
end
print rise_s10_cmm50_ns rise_s10_cm0_ns rise_s10_cmp50_ns rise_s13_cmm50_ns rise_s13_cm0_ns rise_s13_cmp50_ns
print fall_s10_cmm50_ns fall_s10_cm0_ns fall_s10_cmp50_ns fall_s13_cmm50_ns fall_s13_cm0_ns fall_s13_cmp50_ns
print rise_spread_ns fall_spread_ns delay_max_ns
.endc

.end
