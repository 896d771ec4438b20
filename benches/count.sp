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

.save v(outp) v(outn) v(clkc) v(test) v(tword) v(inp) v(inn)
* Release is at 8.5 us. The first window opens on the CLKC edge at 9.5 us and closes 64 periods
* later at 73.5 us, and the frame needs 0.9 us more to come out.
.tran 1n 75u 0 5n

.control
run
wrdata count.txt v(outp) v(outn) v(clkc) v(test) v(tword) v(inp) v(inn)
.endc
.end
