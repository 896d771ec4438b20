bridge bench, 25 mA DC load and 50 % duty

* Duty for about 25 mA into 16 ohm plus two 0.55 ohm switches
.param duty = {0.5 + 0.025*17.1/(2*vdd)}

* SUPPLIES THROUGH BOND WIRES
vvdd vdd_ext 0 {vdd}
lvdd vdd_ext vdd_wire 1n
rvdd vdd_wire vdd_chip 0.1
vpvdd pvdd_ext 0 {pvdd}
lpvdd pvdd_ext pvdd_wire 1n
rpvdd pvdd_wire pvdd_chip 0.1
lvss 0 vss_wire 1n
rvss vss_wire vss_chip 0.1
lpvss 0 pvss_wire 1n
rpvss pvss_wire pvss_chip 0.1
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
.save v(xdut.gate_hp) v(xdut.gate_lp) v(xdut.gate_cp) v(xdut.gate_hn) v(xdut.gate_ln) v(xdut.gate_cn)

.control
let worst_dead = 0
let worst_bounce = 0
let worst_stress = 0
let run = 0
while run < 2
  if run = 1
    alterparam duty = 0.5
    reset
  end
  tran 20p 18u 0 1n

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
  let s7 = abs(v(xdut.gate_cp) - v(outp))
  let s8 = abs(v(xdut.gate_hn) - v(outn))
  let s9 = abs(v(xdut.gate_ln) - v(outn))
  let s10 = abs(v(xdut.gate_cn) - v(outn))
  let s11 = abs(hi - lo)
  foreach s s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11
    meas tran stress_part max $s from=14u to=18u
    if stress_part > worst_stress
      let worst_stress = stress_part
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
.endc

.end
