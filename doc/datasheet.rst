varpwm datasheet
================

varpwm drives a bridge-tied 16 ohm + 44 uH receiver from a differential analog input with a gain
of two, using two-level PWM at the 1 MHz carrier clock. The input is fed forward onto the comparator
beside the carrier, so the loop filter carries only error and ripple. Supply is 1.08 V to 1.32 V,
temperature -10 C to 70 C, devices sg13_lv with rppd resistors and cap_cmim capacitors.

Operation
---------

- EN low holds both legs low and turns every bias off. EN high starts the bias and the carrier at
  once, while the sequencer holds both legs low and resets both integrators for eight CLKC periods.
  In that time the carrier's mid-level servo runs without its filter, so the mid-level has settled
  when the bridge is released on a rising CLKC edge. The legs are complementary, so the receiver
  sees a +-VDD square wave whose mean follows twice the input.
- When EN falls, the bridge stops with both legs low on the next rising CLKC edge, and the bias
  and carrier are removed after it.
- The legs switch in about 1 ns (0.55 ns to 1.15 ns over the corners). Each main gate turns on
  through an rppd resistor and off through a strong driver, and each switch is released by the
  other main gate alone, so a load current on a body diode can't stall the dead time.
- PVDD and PVSS have two pads each, and the bridge holds 3 nF of PMOS decoupling behind 0.25 ohm,
  so a 100 mA reversal moves the on-chip supply by less than 0.1 V.
- The first integrator sums the input through Rin and the legs through Rf, so the loop regulates
  the leg voltages at the pins. The second integrator adds a zero for phase lead.
- The carrier charge current is VDD/R_T, so the carrier amplitude and the integrators both scale as
  1/(R C) and the loop bandwidth holds over corners.
- TEST high starts the test counter. After each window of 64 CLKC periods it shifts a 27-bit frame
  out on TWORD, one bit per CLKT cycle: start 1, OUTP high count, OUTN high count, even parity,
  stop 1. A frame in progress finishes before TEST low resets the counter.

Figures
-------

Every figure below comes from the schematic with the kit's corner models, from ``signoff run
signoff/varpwm.toml``. No figure comes from the model or from an extracted layout yet. The
edge-delay spread is taken on the schematic of pwm_core, which is not drawn yet.

=============================== ================== ========= ========= ========= =========
Figure                          Limit              tt        ss_hot    ss_cold   ff_cold
=============================== ================== ========= ========= ========= =========
Input noise, 20 Hz-20 kHz       at most 12 uVrms   9.32      10.77     8.98      8.12
int1 phase margin, dm / cm      55 / 45 deg        90 / 71   92 / 73   101 / 78  86 / 68
int2 phase margin, dm / cm      55 / 45 deg        86 / 78   88 / 80   90 / 84   82 / 77
Carrier start-up                at most 20 us      5         7         9         4
Carrier servo overshoot         at most 25 %       9.9       9.9       10.0      10.2
Comparator delay                at most 5 ns       4.08      4.20      4.64      4.34
Bridge dead time (25 mA)        at most 3 ns       1.63      2.01      1.96      1.45
Bridge edge, 10 % to 90 %       0.5 ns to 2 ns     0.57-1.00 0.64-1.11 0.62-1.15 0.55-0.72
Bridge supply bounce            at most 0.1 V      0.057     0.039     0.036     0.087
Bridge device stress            at most 1.65 V     1.34      1.42      1.47      1.44
Release after EN                8 CLKC periods     8         8         8         8
Edge-delay spread               at most 2 ns       0.22      0.14      0.17      0.28
Device stress, +-90 % input     at most 1.65 V     1.45      1.59      1.63      1.52
Supply bounce, +-90 % input     at most 0.1 V      0.084     0.070     0.068     0.111
Efficiency at 10 mW             at least 78 %      88.4      no figure no figure 87.7
=============================== ================== ========= ========= ========= =========

The supply bounce at ff_cold with +-90 % input misses its limit. The efficiency runs at ss_hot and
ss_cold, and every idle run, print no figure, because the loop has not settled within 20 us of EN:
the release after eight periods leaves a first-period duty error from the comparator offset, up
to 108 mV of output, and the loop removes it with a tail of about 3.5 us. Read from the idle
records at tt, the supply current is 0.70 mA to 0.72 mA (limit 1.2 mA) and the offset over the
last 3 us lies within +-1.3 mV (limit 5 mV). The largest ten-period mean after EN reaches 31.6 mV
in one of the ten mismatch samples, against 20 mV.

The test count, DC transfer, tone THD, start-up and recovery are not measured in CI, because the
whole-circuit transient costs about 25 s to 45 s of CPU a simulated microsecond. THD+N and the
loop phase margin from the model are not available because the model is not built yet. The
crossed corners of the block benches are in the crossed-corner note.
