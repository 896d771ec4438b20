varpwm idle current and offset, zero input, TEST low

.include ../cells/varpwm.spice
.include board.inc

vvdd vdd_pad 0 {vdd}
vpvdd pvdd_pad 0 {pvdd}
vinp inp_src 0 {vdd/2}
vinn inn_src 0 {vdd/2}
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})

.save v(outp) v(outn) v(clkc) vvdd#branch vpvdd#branch
.tran 1n 36u 0 5n

.control
run
wrdata idle.txt v(outp) v(outn) v(clkc) vvdd#branch vpvdd#branch
.endc
.end
