varpwm efficiency at 10 mW in the receiver

.include ../cells/varpwm.spice
.include board.inc

* 0.2 V differential gives 0.4 V across 16 ohm
vvdd vdd_pad 0 {vdd}
vpvdd pvdd_pad 0 {pvdd}
vinp inp_src 0 {vdd/2 + 0.1}
vinn inn_src 0 {vdd/2 - 0.1}
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})

.save v(outp) v(outn) v(clkc) vvdd#branch vpvdd#branch lrecv#branch v(pvdd) v(pvss) v(vdd) v(vss) v(xdut.xbridge.gate_hp) v(xdut.xbridge.gate_lp) v(xdut.xbridge.gate_chp) v(xdut.xbridge.gate_clp) v(xdut.xbridge.gate_hn) v(xdut.xbridge.gate_ln) v(xdut.xbridge.gate_chn) v(xdut.xbridge.gate_cln)
.tran 1n 36u 0 5n

.control
run
wrdata efficiency.txt v(outp) v(outn) v(clkc) vvdd#branch vpvdd#branch lrecv#branch v(pvdd) v(pvss) v(vdd) v(vss) v(xdut.xbridge.gate_hp) v(xdut.xbridge.gate_lp) v(xdut.xbridge.gate_chp) v(xdut.xbridge.gate_clp) v(xdut.xbridge.gate_hn) v(xdut.xbridge.gate_ln) v(xdut.xbridge.gate_chn) v(xdut.xbridge.gate_cln)
.endc
.end
