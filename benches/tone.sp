varpwm 10 kHz tone at -1 dBFS

.include ../cells/varpwm.spice
.include board.inc

* 0.45 V peak full scale, -1 dBFS is 0.4011 V peak differential
.param amplitude=0.4011
vvdd vdd_pad 0 {vdd}
vpvdd pvdd_pad 0 {pvdd}
vinp inp_src 0 sin({vdd/2} {amplitude/2} 10k)
vinn inn_src 0 sin({vdd/2} {-amplitude/2} 10k)
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})

.save v(outp) v(outn) v(clkc) v(inp) v(inn)
* The window is one tone period from 40 us after EN, once the release transient has decayed.
.tran 1n 141u 0 5n

.control
run
wrdata tone.txt v(outp) v(outn) v(clkc) v(inp) v(inn)
.endc
.end
