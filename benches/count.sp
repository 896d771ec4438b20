varpwm test-mode count and DC transfer

.include ../cells/varpwm.spice
.include board.inc
.include counter.inc

* dcin is the share of the 0.45 V full scale
.param dcin=0
vvdd vdd_pad 0 {vdd}
vpvdd pvdd_pad 0 {pvdd}
vinp inp_src 0 {vdd/2 + dcin*0.225}
vinn inn_src 0 {vdd/2 - dcin*0.225}
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})

.save v(outp) v(outn) v(clkc) v(clkt) v(test) v(tword) v(inp) v(inn)
.tran 1n 127u 0 5n

.control
run
wrdata count.txt v(outp) v(outn) v(clkc) v(clkt) v(test) v(tword) v(inp) v(inn)
.endc
.end
