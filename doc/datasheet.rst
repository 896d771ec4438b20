varpwm datasheet
================

varpwm drives a bridge-tied 16 ohm + 44 uH receiver from a differential analog input with a gain
of two, using two-level PWM at the 1 MHz carrier clock. The input is fed forward onto the comparator
beside the carrier, so the loop filter carries only error and ripple. Supply is 1.08 V to 1.32 V,
temperature -10 C to 70 C, devices sg13_lv with rppd resistors and cap_cmim capacitors.

Operation
---------

- EN low holds both legs low and turns every bias off. EN high starts the bias, the carrier and the
  loop. The legs are complementary, so the receiver sees a +-VDD square wave whose mean follows twice
  the input.
- The first integrator sums the input through Rin and the legs through Rf, so the loop regulates
  the leg voltages at the pins. The second integrator adds a zero for phase lead.
- The carrier charge current is VDD/R_T, so the carrier amplitude and the integrators both scale as
  1/(R C) and the loop bandwidth holds over corners.
- TEST high starts the test counter. After each window of 64 CLKC periods it shifts a 27-bit frame
  out on TWORD, one bit per CLKT cycle: start 1, OUTP high count, OUTN high count, even parity,
  stop 1. A frame in progress finishes before TEST low resets the counter.

Figures
-------

Every figure below comes from the schematic with the kit's corner models, from the signoff run
named in the README. No figure comes from the model or from an extracted layout yet.

=========================== ================== ======= ======= ======= =======
Figure                      Limit              tt      ss_hot  ss_cold ff_cold
=========================== ================== ======= ======= ======= =======
Input noise, 20 Hz-20 kHz   at most 12 uVrms   9.32    10.77   8.98    8.12
int1 phase margin, dm / cm  55 / 45 deg        90 / 71 92 / 73 101 / 78 86 / 68
int2 phase margin, dm / cm  55 / 45 deg        86 / 78 88 / 80 91 / 84 83 / 77
Carrier start-up            at most 20 us      5       7       9       4
Carrier servo overshoot     at most 25 %       9.9     9.9     10.0    10.2
Bridge dead time (25 mA)    at most 3 ns       0.33    0.50    0.50    0.23
Bridge supply bounce        at most 0.1 V      0.054   0.052   0.051   0.065
Bridge device stress        at most 1.65 V     1.37    1.32    1.34    1.44
=========================== ================== ======= ======= ======= =======

One whole-circuit run was taken by hand outside CI, the idle deck at tt on the schematic, run to
its end: 0.602 mA of idle supply current (limit 1.2 mA) and 0.0002 mV of offset without mismatch.

The other figures of the whole circuit (edge-delay spread, efficiency, offset over mismatch, test count,
DC transfer, tone THD, start-up and recovery) are not available yet: the whole-circuit transient is too slow to
finish within the CI limits, as recorded in the failure notes. THD+N and the loop phase
margin from the model are not available because the model is not built yet.
