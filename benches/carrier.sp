carrier start-up and mid-level servo, loaded by pwm_core

* SUPPLIES AND BIAS
vdd_carrier vdd_carrier 0 {vdd}
vdd_core vdd_core 0 {vdd}
ien_carrier vdd_carrier ib_carrier pwl(0 0 5u 0 5.1u 10u)
ien_core vdd_core ib_core pwl(0 0 5u 0 5.1u 10u)

* CLOCK AND ENABLE
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 5u 0 5.001u {vdd})
renable enable_source en 50
* Hold falls on the eighth rising clock edge after EN, as the sequencer releases it.
vhold hold_source 0 pwl(0 {vdd} 13u {vdd} 13.001u 0)
rhold hold_source hold 50

* LOAD
* Input and loop-filter pins sit at mid-supply behind 100 ohm.
vmid mid_source 0 {vdd/2}
rinp mid_source inp 100
rinn mid_source inn 100
rlfp mid_source lfp 100
rlfn mid_source lfn 100
xcore lfp lfn inp inn tri tref out ib_core vdd_core 0 pwm_core

* DISTURBANCE
* A 0.15 uA step into the integrator summing node moves the mid-level by about 90 mV.
istep 0 xdut.sum pwl(0 0 50u 0 50.01u 0.15u)

xdut clk tri tref ib_carrier en hold vdd_carrier 0 carrier

.save v(tri) v(tref) i(vdd_carrier) i(vdd_core)
.tran 2n 90u

.control
run
linearize v(tri) v(tref) i(vdd_carrier) i(vdd_core)
let wave = v(tri)
let supply = i(vdd_carrier)
let points = 500
let periods = 90
let mids = vector(periods)
let spans = vector(periods)
let k = 0
while k < periods
  let first = k * points
  let last = first + points - 1
  let segment = wave[first,last]
  let mids[k] = mean(segment)
  let spans[k] = vecmax(segment) - vecmin(segment)
  let k = k + 1
end

* SETTLED VALUES BEFORE THE STEP
let mid_final = mean(mids[45,49])
let span_final = mean(spans[45,49])

* START-UP
* Counted from EN rise at 5 us to the end of the last period outside 2 % of the final amplitude or mid-level.
let last_bad = 4
let k = 5
while k < 50
  if abs(mids[k] - mid_final) > 0.02 * mid_final
    let last_bad = k
  end
  if abs(spans[k] - span_final) > 0.02 * span_final
    let last_bad = k
  end
  let k = k + 1
end
let startup_us = last_bad + 1 - 5

* STEP RESPONSE
let shift_final = mean(mids[85,89]) - mid_final
let peak = 0
let k = 50
while k < 90
  let shift = (mids[k] - mid_final) / shift_final
  if shift > peak
    let peak = shift
  end
  let k = k + 1
end
let overshoot_pct = 100 * (peak - 1)

* FIGURES
let amplitude_v = span_final
let mid_v = mid_final
let slope_mv_ns = span_final / 500e-9 * 1e-6
let shift_mv = shift_final * 1e3
let carrier_ua = -mean(supply[22500,24999]) * 1e6
let off_na = -mean(supply[500,1999]) * 1e9
let core_ua = -mean(i(vdd_core)[22500,24999]) * 1e6
let tref_v = mean(v(tref)[22500,24999])
print startup_us overshoot_pct amplitude_v mid_v slope_mv_ns shift_mv carrier_ua off_na core_ua tref_v
.endc

.end
