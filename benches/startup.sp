varpwm start-up after supply and EN rise, and recovery from 1.5 x full scale

.include ../cells/varpwm.spice
.include board.inc

* Supplies ramp in 5 us and EN rises at 10 us. The input sits at +30 % of full scale
* before and after the overload, so a stuck output can't read as settled.
.param base=0.135 overload=0.675
vvdd vdd_pad 0 pwl(0 0 5u {vdd})
vpvdd pvdd_pad 0 pwl(0 0 5u {pvdd})
vinp inp_src 0 pwl(0 0 5u {vdd/2 + base/2} 70u {vdd/2 + base/2} 70.01u {vdd/2 + overload/2} 90u {vdd/2 + overload/2} 90.01u {vdd/2 + base/2})
vinn inn_src 0 pwl(0 0 5u {vdd/2 - base/2} 70u {vdd/2 - base/2} 70.01u {vdd/2 - overload/2} 90u {vdd/2 - overload/2} 90.01u {vdd/2 - base/2})
ven en_src 0 pwl(0 0 10u 0 10.001u {vdd})

.save v(outp) v(outn) v(clkc) v(inp) v(inn)
.tran 1n 122u 0 5n

.control
run
wrdata startup.txt v(outp) v(outn) v(clkc) v(inp) v(inn)
.endc
.end
