varpwm comparator edge delay at zero and +-90 % full-scale DC input

.include ../cells/varpwm.spice
.include board.inc

* dcin is the share of the 0.45 V full scale
.param dcin=0
vvdd vdd_pad 0 {vdd}
vpvdd pvdd_pad 0 {pvdd}
vinp inp_src 0 {vdd/2 + dcin*0.225}
vinn inn_src 0 {vdd/2 - dcin*0.225}
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})

.save v(xdut.xcore.cp) v(xdut.xcore.cn) v(xdut.cmp) v(xdut.tri) v(xdut.tref) v(clkc) v(outp) v(outn) v(pvdd) v(pvss) v(xdut.xbridge.gate_hp) v(xdut.xbridge.gate_lp) v(xdut.xbridge.gate_cp) v(xdut.xbridge.gate_hn) v(xdut.xbridge.gate_ln) v(xdut.xbridge.gate_cn)
.tran 1n 72u 0 5n

.control
set probes = ( v(xdut.xcore.cp) v(xdut.xcore.cn) v(xdut.cmp) v(xdut.tri) v(xdut.tref) v(clkc) v(outp) v(outn) v(pvdd) v(pvss) v(xdut.xbridge.gate_hp) v(xdut.xbridge.gate_lp) v(xdut.xbridge.gate_cp) v(xdut.xbridge.gate_hn) v(xdut.xbridge.gate_ln) v(xdut.xbridge.gate_cn) )
foreach share 0 0.9 -0.9
  alterparam dcin=$share
  reset
  run
  wrdata delay_{$share}.txt $probes
end
.endc
.end
