bridge bench, 25 mA DC load and 50 % duty

* Duty for about 25 mA into 16 ohm plus two 0.55 ohm switches
.param duty = {0.5 + 0.025*17.1/(2*vdd)}

* SUPPLIES THROUGH BOND WIRES
* PVDD and PVSS have two pads each
vvdd vdd_ext 0 {vdd}
lvdd vdd_ext vdd_wire 1n
rvdd vdd_wire vdd_chip 0.1
vpvdd pvdd_ext 0 {pvdd}
lpvdd1 pvdd_ext pvdd_wire1 1n
rpvdd1 pvdd_wire1 pvdd_chip 0.1
lpvdd2 pvdd_ext pvdd_wire2 1n
rpvdd2 pvdd_wire2 pvdd_chip 0.1
lvss 0 vss_wire 1n
rvss vss_wire vss_chip 0.1
lpvss1 0 pvss_wire1 1n
rpvss1 pvss_wire1 pvss_chip 0.1
lpvss2 0 pvss_wire2 1n
rpvss2 pvss_wire2 pvss_chip 0.1
vref ref 0 {vdd}
vdutyref dutyref 0 {duty}

* STIMULUS
vin in_ext 0 pulse(0 {vdd} 0.2u 1n 1n {duty*1u - 1n} 1u)
rin in_ext in 50
ven en_ext 0 {vdd}
ren en_ext en 50

xdut in en outp outn vdd_chip vss_chip pvdd_chip pvss_chip bridge

* RECEIVER
vsense outp load_a 0
rload load_a load_b 16
lload load_b outn 44u

.save v(outp) v(outn) v(pvdd_chip) v(pvss_chip) v(ref) v(dutyref) i(vsense) i(vvdd) i(vpvdd)
.save v(xdut.gate_hp) v(xdut.gate_lp) v(xdut.gate_chp) v(xdut.gate_clp)
.save v(xdut.gate_hn) v(xdut.gate_ln) v(xdut.gate_chn) v(xdut.gate_cln)

.control
let worst_dead = 0
let worst_bounce = 0
let worst_stress = 0
let worst_rise = 0
let worst_fall = 0
let fastest = 1
let worst_over = -1
let run = 0
while run < 2
  if run = 1
    alterparam duty = 0.5
    reset
  end
  tran 20p 18u 0 1n
  rusage all

  let t0 = 14u
  let t1 = 18u
  let hi = v(pvdd_chip)
  let lo = v(pvss_chip)
  let half = v(ref)[0]/2
  let ghp = v(xdut.gate_hp) - lo
  let glp = v(xdut.gate_lp) - lo
  let ghn = v(xdut.gate_hn) - lo
  let gln = v(xdut.gate_ln) - lo

  * DEAD TIME
  meas tran dt_pr trig glp val=half fall=1 td=14u targ ghp val=half fall=1 td=14u
  meas tran dt_pf trig ghp val=half rise=1 td=14u targ glp val=half rise=1 td=14u
  meas tran dt_nr trig gln val=half fall=1 td=14u targ ghn val=half fall=1 td=14u
  meas tran dt_nf trig ghn val=half rise=1 td=14u targ gln val=half rise=1 td=14u
  foreach t dt_pr dt_pf dt_nr dt_nf
    if $t > worst_dead
      let worst_dead = $t
    end
  end

  * SUPPLY BOUNCE
  let bounce = abs(hi - lo - v(ref))
  meas tran bounce_max max bounce from=14u to=18u
  if bounce_max > worst_bounce
    let worst_bounce = bounce_max
  end

  * DEVICE STRESS
  let s1 = abs(v(outp) - hi)
  let s2 = abs(v(outp) - lo)
  let s3 = abs(v(outn) - hi)
  let s4 = abs(v(outn) - lo)
  let s5 = abs(v(xdut.gate_hp) - v(outp))
  let s6 = abs(v(xdut.gate_lp) - v(outp))
  let s7 = abs(v(xdut.gate_chp) - v(outp))
  let s8 = abs(v(xdut.gate_clp) - v(outp))
  let s9 = abs(v(xdut.gate_hn) - v(outn))
  let s10 = abs(v(xdut.gate_ln) - v(outn))
  let s11 = abs(v(xdut.gate_chn) - v(outn))
  let s12 = abs(v(xdut.gate_cln) - v(outn))
  let s13 = abs(hi - lo)
  foreach s s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13
    meas tran stress_part max $s from=14u to=18u
    if stress_part > worst_stress
      let worst_stress = stress_part
    end
  end

  * EDGE TIME
  * Each leg as a fraction of the on-chip swing. Edges are found at mid-swing first, because the
  * ringing after an edge can cross the 10 % and 90 % levels again. Both ends are searched from
  * 5 ns before mid-swing, because td is passed with only seven digits.
  let swing = hi - lo
  let frac_p = (v(outp) - lo)/swing
  let frac_n = (v(outn) - lo)/swing
  foreach leg frac_p frac_n
    let k = 1
    while k <= 4
      meas tran t_mid when $leg=0.5 rise=$&k td=14u
      let t_before = t_mid - 5n
      meas tran t_start when $leg=0.1 rise=1 td=$&t_before
      meas tran t_end when $leg=0.9 rise=1 td=$&t_before
      let edge = t_end - t_start
      if edge > worst_rise
        let worst_rise = edge
      end
      if edge < fastest
        let fastest = edge
      end
      meas tran t_mid when $leg=0.5 fall=$&k td=14u
      let t_before = t_mid - 5n
      meas tran t_start when $leg=0.9 fall=1 td=$&t_before
      meas tran t_end when $leg=0.1 fall=1 td=$&t_before
      let edge = t_end - t_start
      if edge > worst_fall
        let worst_fall = edge
      end
      if edge < fastest
        let fastest = edge
      end
      let k = k + 1
    end
  end

  * RAIL OVERSHOOT
  let o1 = v(outp) - hi
  let o2 = lo - v(outp)
  let o3 = v(outn) - hi
  let o4 = lo - v(outn)
  foreach o o1 o2 o3 o4
    meas tran over_part max $o from=14u to=18u
    if over_part > worst_over
      let worst_over = over_part
    end
  end

  * POWER
  let p_in = v(ref)*(-i(vvdd) - i(vpvdd))
  let p_load = (v(outp) - v(outn))*i(vsense)
  let i_vdd = -i(vvdd)
  meas tran p_in_avg avg p_in from=14u to=18u
  meas tran p_load_avg avg p_load from=14u to=18u
  meas tran i_vdd_avg avg i_vdd from=14u to=18u
  meas tran i_load_avg avg i(vsense) from=14u to=18u

  if run = 0
    * Switch resistance from the leg drop, mid-way through each phase
    let d = v(dutyref)[0]
    let t_high = 14.2u + d*0.5u
    let t_low = 14.2u + d*1u + (1 - d)*0.5u
    let drop = hi - v(outp)
    meas tran r_hp find drop at=t_high
    let drop = v(outn) - lo
    meas tran r_ln find drop at=t_high
    let drop = lo - v(outp)
    meas tran r_lp find drop at=t_low
    let drop = v(outn) - hi
    meas tran r_hn find drop at=t_low
    meas tran i_high find i(vsense) at=t_high
    meas tran i_low find i(vsense) at=t_low
    let ron = r_hp/i_high
    foreach r r_ln/i_high r_lp/i_low r_hn/i_low
      if $r > ron
        let ron = $r
      end
    end
    let load_ma = i_load_avg*1e3
    let loss_mw = (p_in_avg - p_load_avg)*1e3
    echo "load_ma = $&load_ma"
    echo "ron_ohm = $&ron"
    echo "loaded_loss_mw = $&loss_mw"
  else
    let own_ua = (p_in_avg - p_load_avg)/v(ref)[0]*1e6
    let vdd_ua = i_vdd_avg*1e6
    echo "idle_own_ua = $&own_ua"
    echo "idle_vdd_ua = $&vdd_ua"
  end
  let run = run + 1
end

let dead_ns = worst_dead*1e9
echo "dead_time_ns = $&dead_ns"
echo "supply_bounce_v = $&worst_bounce"
echo "device_stress_v = $&worst_stress"
let rise_ns = worst_rise*1e9
let fall_ns = worst_fall*1e9
let min_ns = fastest*1e9
let max_ns = rise_ns
if fall_ns > max_ns
  let max_ns = fall_ns
end
echo "edge_rise_max_ns = $&rise_ns"
echo "edge_fall_max_ns = $&fall_ns"
echo "edge_min_ns = $&min_ns"
echo "edge_max_ns = $&max_ns"
echo "overshoot_v = $&worst_over"
.endc

.end
