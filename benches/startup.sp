varpwm start-up, overload recovery and EN low pulse

.include ../cells/varpwm.spice
.include board.inc

* Supplies ramp in 5 us with EN low, and EN rises at 5 us. The input sits at +30 % of full scale
* around the overload (1.5 x full scale from 30 us to 50 us), so a stuck output can't read as
* settled. It goes to zero at 75 us, before EN falls at 83 us and rises again at 86 us.
.param base=0.135 overload=0.675
vvdd vdd_pad 0 pwl(0 0 5u {vdd})
vpvdd pvdd_pad 0 pwl(0 0 5u {pvdd})
vinp inp_src 0 pwl(0 0 5u {vdd/2 + base/2} 30u {vdd/2 + base/2} 30.01u {vdd/2 + overload/2} 50u {vdd/2 + overload/2} 50.01u {vdd/2 + base/2} 75u {vdd/2 + base/2} 75.01u {vdd/2})
vinn inn_src 0 pwl(0 0 5u {vdd/2 - base/2} 30u {vdd/2 - base/2} 30.01u {vdd/2 - overload/2} 50u {vdd/2 - overload/2} 50.01u {vdd/2 - base/2} 75u {vdd/2 - base/2} 75.01u {vdd/2})
ven en_src 0 pwl(0 0 5u 0 5.001u {vdd} 83u {vdd} 83.001u 0 86u 0 86.001u {vdd})

.save v(outp) v(outn) v(clkc) v(inp) v(inn) v(pvdd) v(pvss) v(xdut.xbridge.gate_hp) v(xdut.xbridge.gate_lp) v(xdut.xbridge.gate_chp) v(xdut.xbridge.gate_clp) v(xdut.xbridge.gate_hn) v(xdut.xbridge.gate_ln) v(xdut.xbridge.gate_chn) v(xdut.xbridge.gate_cln)
.tran 1n 98u 0 5n

.control
run
wrdata startup.txt v(outp) v(outn) v(clkc) v(inp) v(inn) v(pvdd) v(pvss) v(xdut.xbridge.gate_hp) v(xdut.xbridge.gate_lp) v(xdut.xbridge.gate_chp) v(xdut.xbridge.gate_clp) v(xdut.xbridge.gate_hn) v(xdut.xbridge.gate_ln) v(xdut.xbridge.gate_chn) v(xdut.xbridge.gate_cln)
.endc
.end
