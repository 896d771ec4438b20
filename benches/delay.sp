varpwm comparator edge delay at zero and +-90 % full-scale DC input

.include ../cells/varpwm.spice
.include board.inc

* The input steps from zero to +90 % at 36 us and to -90 % at 56 us, so the zero input is measured
* from 25 us after EN like the other DC benches.
* 0.2025 V a side is 90 % of the 0.45 V full scale.
.param side=0.2025
vvdd vdd_pad 0 {vdd}
vpvdd pvdd_pad 0 {pvdd}
vinp inp_src 0 pwl(0 {vdd/2} 36u {vdd/2} 36.01u {vdd/2 + side} 56u {vdd/2 + side} 56.01u {vdd/2 - side})
vinn inn_src 0 pwl(0 {vdd/2} 36u {vdd/2} 36.01u {vdd/2 - side} 56u {vdd/2 - side} 56.01u {vdd/2 + side})
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})

.save v(xdut.xcore.cp) v(xdut.xcore.cn) v(xdut.cmp) v(xdut.tri) v(xdut.tref) v(clkc) v(outp) v(outn) v(pvdd) v(pvss) v(vdd) v(vss) v(xdut.xbridge.gate_hp) v(xdut.xbridge.gate_lp) v(xdut.xbridge.gate_chp) v(xdut.xbridge.gate_clp) v(xdut.xbridge.gate_hn) v(xdut.xbridge.gate_ln) v(xdut.xbridge.gate_chn) v(xdut.xbridge.gate_cln)
.tran 1n 76u 0 5n

.control
run
wrdata delay.txt v(xdut.xcore.cp) v(xdut.xcore.cn) v(xdut.cmp) v(xdut.tri) v(xdut.tref) v(clkc) v(outp) v(outn) v(pvdd) v(pvss) v(vdd) v(vss) v(xdut.xbridge.gate_hp) v(xdut.xbridge.gate_lp) v(xdut.xbridge.gate_chp) v(xdut.xbridge.gate_clp) v(xdut.xbridge.gate_hn) v(xdut.xbridge.gate_ln) v(xdut.xbridge.gate_chn) v(xdut.xbridge.gate_cln)
.endc
.end
