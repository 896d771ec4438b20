start-up sequencer, supply ramp with EN low, three starts, a stop and two EN pulses that end in the last hold period

.include ../cells/sequencer.spice

* SUPPLY
vsupply vdd 0 pwl(0 0 2u {vdd})
vref ref 0 {vdd}

* CLOCK AND ENABLE
* EN rises once with CLKC low and once with CLKC high. It falls 100 ns after a
* rising edge, close to the longest stop. Two EN pulses, with 0.2 ns and 2 ns edges,
* then fall with CLKC low after the seventh rising edge, 0.3 us before the release,
* and a last start follows them.
vclock clock_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclock clock_source clkc 50
venable enable_source 0 pwl(0 0 4.3u 0 4.301u {vdd} 14.6u {vdd} 14.601u 0 18.7u 0 18.701u {vdd}
+ 29.6u {vdd} 29.601u 0 32.3u 0 32.301u {vdd} 39.2u {vdd} 39.2002u 0 41.3u 0 41.301u {vdd}
+ 48.2u {vdd} 48.202u 0 50.3u 0 50.301u {vdd})
renable enable_source en 50
cpin_clkc clkc 0 1p
cpin_en en 0 1p

xdut en clkc run hold bias_en vdd 0 sequencer

* RUN LOAD, BRIDGE ENABLE GATES
xbridge_pn 0 run 0 0 sg13_lv_nmos w=2u l=0.13u
xbridge_pp vdd run vdd vdd sg13_lv_pmos w=2u l=0.13u
xbridge_nn 0 run 0 0 sg13_lv_nmos w=2u l=0.13u
xbridge_np vdd run vdd vdd sg13_lv_pmos w=2u l=0.13u
xwire_run run 0 cparasitic c=20f

* HOLD LOAD, INTEGRATOR AND SERVO SWITCHES AT MID-SUPPLY
vmid mid 0 {vdd/2}
xint1_out mid hold mid 0 sg13_lv_nmos w=16u l=0.13u
xint1_in mid hold mid 0 sg13_lv_nmos w=16u l=0.13u
xint2_out mid hold mid 0 sg13_lv_nmos w=16u l=0.13u
xint2_zero mid hold mid 0 sg13_lv_nmos w=16u l=0.13u
xint2_inp mid hold mid 0 sg13_lv_nmos w=16u l=0.13u
xint2_inn mid hold mid 0 sg13_lv_nmos w=16u l=0.13u
xcarrier_servo mid hold mid 0 sg13_lv_nmos w=4u l=0.13u
xwire_hold hold 0 cparasitic c=30f

* BIAS_EN LOAD, BIAS AND CARRIER ENABLE GATES
xbias_n 0 bias_en 0 0 sg13_lv_nmos w=4u l=0.13u
xbias_p vdd bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xcarrier_invn 0 bias_en 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcarrier_invp vdd bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xcarrier_nandn 0 bias_en 0 0 sg13_lv_nmos w=1u l=0.13u
xcarrier_nandp vdd bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xcarrier_driver 0 bias_en 0 0 sg13_lv_nmos w=2u l=0.13u
xcarrier_tref vdd bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcarrier_ramp vdd bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xwire_bias bias_en 0 cparasitic c=20f

.save v(ref) v(en) v(clkc) v(run) v(hold) v(bias_en) i(vsupply)
.save v(xdut.clock) v(xdut.clock_b) v(xdut.next) v(xdut.stopped)
.save v(xdut.q0) v(xdut.q0b) v(xdut.q1) v(xdut.q1b) v(xdut.q2) v(xdut.q2b)
.save v(xdut.stage0_master) v(xdut.stage0_master_b) v(xdut.stage0_slave)
.save v(xdut.stage1_master) v(xdut.stage1_master_b) v(xdut.stage1_slave)
.save v(xdut.stage2_master) v(xdut.stage2_master_b) v(xdut.stage2_slave)
.save v(xdut.run_master) v(xdut.run_master_b) v(xdut.run_slave)
.tran 1n 61u 0 20n

.control
run
let half = v(ref)[0] / 2

* EDGE TIMES
meas tran en_rise1 when v(en)=$&half rise=1
meas tran en_fall when v(en)=$&half fall=1
meas tran en_rise2 when v(en)=$&half rise=2
meas tran run_rise1 when v(run)=$&half rise=1
meas tran run_fall when v(run)=$&half fall=1
meas tran run_rise2 when v(run)=$&half rise=2
meas tran en_fall2 when v(en)=$&half fall=2
meas tran en_rise3 when v(en)=$&half rise=3
meas tran en_fall3 when v(en)=$&half fall=3
meas tran en_rise4 when v(en)=$&half rise=4
meas tran en_fall4 when v(en)=$&half fall=4
meas tran en_rise5 when v(en)=$&half rise=5
meas tran run_rise3 when v(run)=$&half rise=1 td=$&en_rise5
meas tran bias_fall when v(bias_en)=$&half fall=1

* RELEASE
* Carrier rising edges from each EN rise up to the run rise
let periods1 = 0
let periods2 = 0
let periods3 = 0
let k = 1
while k <= 10
  meas tran edge1 when v(clkc)=$&half rise=$&k td=$&en_rise1
  meas tran edge2 when v(clkc)=$&half rise=$&k td=$&en_rise2
  meas tran edge3 when v(clkc)=$&half rise=$&k td=$&en_rise5
  if edge1 < run_rise1
    let periods1 = periods1 + 1
  end
  if edge2 < run_rise2
    let periods2 = periods2 + 1
  end
  if edge3 < run_rise3
    let periods3 = periods3 + 1
  end
  let k = k + 1
end
let release_periods = periods1
if abs(periods2 - 8) > abs(release_periods - 8)
  let release_periods = periods2
end
if abs(periods3 - 8) > abs(release_periods - 8)
  let release_periods = periods3
end

* STOP
let stop_delay_ns = (run_fall - en_fall) * 1e9
let bias_after_run_ns = (bias_fall - run_fall) * 1e9

* LATE STOP
* Highest run from each EN fall in the last hold period to the next EN rise
meas tran late_fast max v(run) from=$&en_fall3 to=$&en_rise4
meas tran late_slow max v(run) from=$&en_fall4 to=$&en_rise5
let late_stop_run_mv = late_fast * 1e3
if late_slow > late_fast
  let late_stop_run_mv = late_slow * 1e3
end

* QUIET AFTER RELEASE
* Crossings of mid-supply on the counter and flip-flop nodes from 100 ns after
* each release to the next EN edge or the end of the run
let points = length(time)
let later = time[1,points-1]
let quiet1 = (later gt run_rise1 + 100e-9) * (later lt en_fall)
let quiet2 = (later gt run_rise2 + 100e-9) * (later lt en_fall2)
let quiet3 = later gt run_rise3 + 100e-9
let quiet = quiet1 + quiet2 + quiet3
let toggles_after_release = 0
foreach node xdut.clock xdut.clock_b xdut.next xdut.stopped xdut.q0 xdut.q0b xdut.q1 xdut.q1b xdut.q2 xdut.q2b xdut.stage0_master xdut.stage0_master_b xdut.stage0_slave xdut.stage1_master xdut.stage1_master_b xdut.stage1_slave xdut.stage2_master xdut.stage2_master_b xdut.stage2_slave xdut.run_master xdut.run_master_b xdut.run_slave
  let high = v($node) gt half
  let changes = abs(high[1,points-1] - high[0,points-2]) * quiet
  let toggles_after_release = toggles_after_release + mean(changes) * length(changes)
end

* IDLE CURRENT
* EN low after the stop, two whole carrier periods
meas tran idle_a avg i(vsupply) from=16.5u to=18.5u
let idle_na = -idle_a * 1e9

print release_periods periods1 periods2 periods3 stop_delay_ns bias_after_run_ns late_stop_run_mv toggles_after_release idle_na
.endc

.end
