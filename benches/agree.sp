varpwm 10 kHz tone at -6 dBFS, against the loop model

.include ../cells/varpwm.spice
.include board.inc

* 0.45 V peak full scale, -6 dBFS is 0.2255 V peak differential
.param amplitude=0.2255
vvdd vdd_pad 0 {vdd}
vpvdd pvdd_pad 0 {pvdd}
vinp inp_src 0 sin({vdd/2} {amplitude/2} 10k)
vinn inn_src 0 sin({vdd/2} {-amplitude/2} 10k)
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})

.save v(outp) v(outn) v(clkc) v(inp) v(inn)
* 52 carrier periods fitted from 25 us after EN
.tran 1n 79u 0 5n

.control
run
rusage all
wrdata agree.txt v(outp) v(outn) v(clkc) v(inp) v(inn)
.endc
.end
