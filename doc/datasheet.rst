varpwm datasheet
================

varpwm drives a bridge-tied 16 ohm + 44 uH receiver from a differential analog input with a gain
of two, using two-level PWM at the 1 MHz carrier clock. The input is fed forward onto the comparator
beside the carrier, so the loop filter carries only error and ripple. Supply is 1.08 V to 1.32 V,
temperature -10 C to 70 C, devices sg13_lv with rppd resistors and cap_cmim capacitors.

Operation
---------

- EN low holds both legs low and turns every bias off. Raise EN only once VDD and PVDD are within
  1.08 V to 1.32 V, because the sequencer has no supply monitor. EN high starts the bias and the
  carrier at once, while the sequencer holds both legs low and resets both integrators until the
  eighth rising CLKC edge after EN, seven to eight periods later, and releases the bridge on that
  edge. In that time the carrier's mid-level servo runs without its filter, so the mid-level has
  settled when the bridge is released. The legs are complementary, so the receiver sees a +-VDD
  square wave whose mean follows twice the input.
- When EN falls, the bridge stops with both legs low on the next rising CLKC edge, and the bias
  and carrier are removed after it. An EN that falls during the hold keeps both legs low.
- The legs switch in about 1 ns (0.55 ns to 1.15 ns over the corners). Each main gate turns on
  through an rppd resistor and off through a strong driver, and each switch is released by the
  other main gate alone, so a load current on a body diode can't stall the dead time. Through the
  dead time a catch switch on each side (0.6 mm of the 3.8 mm PMOS, 0.3 mm of the 1.2 mm NMOS)
  holds the leg at its rail; they carry 72 mA and 84 mA saturated at ss_cold, above the receiver's
  60 mA in overload, so the load current does not drive the leg through a body diode.
- PVDD and PVSS have two pads each, and the bridge holds 3 nF of PMOS decoupling behind 0.25 ohm,
  so a 100 mA reversal moves the on-chip supply by less than 0.1 V.
- VDD and VSS carry 200 pF of PMOS gate behind 1 ohm (the decap cell), so the analog supply
  stays quiet while the comparator decides.
- The first integrator sums the input through Rin and the legs through Rf, so the loop regulates
  the leg voltages at the pins. The second integrator adds a zero for phase lead.
- The carrier charge current is VDD/R_T, so the carrier amplitude and the integrators both scale as
  1/(R C) and the loop bandwidth holds over corners.
- TEST high starts the test counter. After each window of 64 CLKC periods it shifts a 27-bit frame
  out on TWORD, one bit per CLKT cycle: start 1, OUTP high count, OUTN high count, even parity,
  stop 1. A frame in progress finishes before TEST low resets the counter. TEST low for 30 CLKT
  cycles resets the counter, and nothing else does, so TEST must be low that long after power-up
  before a count is read.

Ports
-----

=========== ========= ============================================ =====================================
Port        Direction Level                                        Use
=========== ========= ============================================ =====================================
INP, INN    in        common mode VDD/2, 0.45 V peak differential  audio input
IBIAS       in        10 uA into the pin                           bias current
CLKC        in        1 MHz, 0 to VDD                              carrier clock
EN          in        0 to VDD                                     enable, low holds both legs low and
                                                                   every bias off. Raise EN only once
                                                                   VDD and PVDD are within 1.08 V to
                                                                   1.32 V, because the sequencer has no
                                                                   supply monitor.
OUTP, OUTN  out       0 to VDD                                     bridge legs
VDD, VSS    supply    1.08 V to 1.32 V                             analog blocks, comparator,
                                                                   non-overlap logic, test counter
PVDD, PVSS  supply    same as VDD, two pads each                   drivers and H-bridge
CLKT, TEST  in        32.768 MHz, 0 to VDD                         test counter clock and test mode
TWORD       out       0 to VDD                                     serial test word, 27-bit frames
=========== ========= ============================================ =====================================

Figures
-------

Every figure below comes from ``signoff run signoff/varpwm.toml`` in a run of ``.ci/run`` on
commit 394d85c. pwm_core is simulated from its extracted layout (capacitance only) in every bench,
so the comparator delay and the edge-delay spread are figures of the extracted core, and every
other block is simulated from its schematic with the kit's corner models.

=============================== ================== ========= ========= ========= =========
Figure                          Limit              tt        ss_hot    ss_cold   ff_cold
=============================== ================== ========= ========= ========= =========
Input noise, 20 Hz-20 kHz       at most 12 uVrms   9.34      10.79     9.00      8.14
int1 phase margin, dm / cm      55 / 45 deg        89 / 71   91 / 73   100 / 78  85 / 68
int2 phase margin, dm / cm      55 / 45 deg        82 / 79   85 / 80   86 / 84   79 / 77
Carrier start-up                at most 20 us      9         9         9         9
Carrier servo overshoot         at most 25 %       9.9       9.9       10.0      10.2
Comparator delay                at most 5 ns       3.81      3.67      4.16      4.05
Bridge dead time (25 mA)        at most 3 ns       1.55      1.94      1.91      1.36
Bridge edge, 10 % to 90 %       0.5 ns to 2 ns     0.59-0.92 0.65-1.33 0.62-1.35 0.56-0.86
Bridge supply bounce            at most 0.1 V      0.046     0.031     0.029     0.070
Bridge device stress            at most 1.65 V     1.31      1.27      1.33      1.41
Release after EN                eighth rising      8         8         8         8
                                CLKC edge
Run after EN falls in the hold  at most 100 mV     2.88      1.97      1.06      9.66
Edge-delay spread               at most 2 ns       0.19      0.14      0.14      0.27
Device stress, +-90 % input     at most 1.65 V     1.39      1.42      1.47      1.47
Supply bounce, +-90 % input     at most 0.1 V      0.063     0.052     0.050     0.084
VDD bounce, +-90 % input        at most 10 mV      0.84      0.55      0.59      1.26
Efficiency at 10 mW             at least 78 %      87.5      87.1      88.0      86.0
VDD bounce at 10 mW             at most 10 mV      0.84      0.55      0.59      1.26
Idle supply current             at most 1.2 mA     0.811
Output offset, ten samples      at most 5 mV       0.01-1.52
Pop, ten samples                at most 20 mV      5.4-34.3
Start-up to 1 %                 at most 50 us      16.5      12.5      13.5      16.5
Overload recovery to 1 %        at most 20 us      15.5      18.5      18.5      13.5
Pop at EN low and high again    at most 20 mV      0.8 / 3.4 1.1 / 5.4 1.1 / 5.0 2.9 / 3.5
Supply bounce after overload    at most 0.1 V      0.076     0.060     0.061     0.095
Device stress after overload    at most 1.65 V     1.44      1.47      1.51      1.51
=============================== ================== ========= ========= ========= =========

The carrier start-up includes the hold. Idle, efficiency and every step of the delay bench are
measured from 25 us after EN or later, the tone from 40 us after EN. The pop, the largest
ten-period mean of the output after EN with zero input, misses its limit in two of the ten
mismatch samples. After release the loop filter has to take up the offsets of the comparator
and the carrier, and the loop overshoots while it does. The extracted netlist holds more devices
than the schematic, so the same seeds draw other mismatch values, and on the schematic (CI run on
commit 2ba66f9) the pop was 6.2 mV to 30.1 mV over the samples and 5.0 mV without mismatch.
Overload recovery after 1.5 x full scale is 13.5 us to 18.5 us. int2's clamps sit across C2 alone,
so C2 does not wind up during the overload, and what remains is a slow closed-loop tail of about
6.5 us. The catch switches hold the legs through the dead time at the receiver's overload current,
so the largest voltage across a bridge device after the overload is 1.51 V (ss_cold), where it was
1.67 V at ss_cold with smaller catches; their larger share raised the supply bounce after the
overload at ff_cold from 0.079 V to 0.095 V, within its 0.1 V.

Efficiency against load power comes from four whole-circuit runs at tt with 0.05 V to 0.3 V of DC
input (``make curves`` on commit 7bfd73b, schematic, before the integrator and decoupling changes,
and not run again since). The load power includes the carrier ripple in the receiver,
which is why the lowest point carries 0.86 mW for 0.1 V of output.

============================ ======= ======= ======= =======
DC input (V, differential)   0.05    0.1     0.2     0.3
Load power (mW)              0.86    2.71    10.1    22.4
Efficiency (%)               56.5    77.3    88.3    90.9
============================ ======= ======= ======= =======

.. image:: efficiency_tt.png

A 10 kHz tone at -1 dBFS through the whole circuit at tt (tone bench, which ``make tone`` runs,
in the CI run on commit af58673, extracted pwm_core, 141 us) gives -51.8 dB of THD in its tone period from
40 us after EN, against the tone_thd row's -50 dB, on a 0.80 V fundamental. Before it measures,
the bench checks that the fundamental's amplitude agrees between the two half periods within
0.03 %. The plot is from the CI run on commit 50536d8, on the schematic before the catch change,
which gave -51.8 dB too, with the third harmonic (2.6 mV) and the second (1.6 mV) the largest.

.. image:: tone_tt.png

The test count, the DC transfer and the model agreement are not measured in CI, because the
count and agree benches would add about 6 and 2 CPU hours of whole-circuit transient at about
25 s of CPU a simulated microsecond. The crossed corners of the block benches are in the
crossed-corner note.

Layout of pwm_core
~~~~~~~~~~~~~~~~~~

The summing network and the comparator are drawn by ``layout/pwm_core.py`` from the kit's PCells.
The 40 rppd units sit in two rows of 22 slots with a dummy at each end, the cp and cn units
alternating and every group beside its partner, around one channel of Metal2 buses. The
comparator's input pair is common-centroid (fingers cn, cp, cp, cn) with a dummy on each side.
These figures come from ``signoff run signoff/pwm_core.toml`` in the run of ``.ci/run`` on commit
af58673, and the delays from the extracted netlist (capacitance only).

=============================== ================== ===============================
Figure                          Limit              Value
=============================== ================== ===============================
Area                                               185.2 um x 88.0 um (16,303 um2)
DRC, kit's KLayout deck         no violation       none
LVS, Magic and netgen           match              56 devices and 10 ports match
Wiring capacitance                                 1,518 fF
=============================== ================== ===============================

=============================== ================== ========= ========= ========= =========
Figure                          Limit              tt        ss_hot    ss_cold   ff_cold
=============================== ================== ========= ========= ========= =========
Comparator delay, extracted     at most 5 ns       3.81      3.67      4.16      4.05
Comparator delay, schematic     at most 5 ns       4.08      4.20      4.64      4.34
=============================== ================== ========= ========= ========= =========

The schematic delays are from the CI run on commit 2ba66f9, when the schematic gave the input pair
and the output pull-down one finger each. With the layout's two fingers each, as the schematic now
has them, the schematic gives 4.115 ns at tt (``signoff sim signoff/varpwm.toml pwm_core --corner
tt --schematic`` on af58673 with that change). The extracted core is faster by 0.3 ns to 0.5 ns.
With the kit's default junction areas put back on the extracted devices it gives 3.905 ns at tt
(the CI run's deck run again by hand), so the diffusion that the layout shares between fingers
accounts for about 0.1 ns of the difference, and the rest was not traced. The planted layout fault
(one pull-up unit of the cn side left out of the array) is caught by LVS in the same run.

.. image:: pwm_core_layout.png

From the model
~~~~~~~~~~~~~~

These figures come from the real-number model of the loop, whose coefficients the ``model`` bench
measures at each corner with block benches (``signoff run`` in the run of ``.ci/run`` on commit
af58673). The summing weights and the comparator's delay table come from the extracted pwm_core,
every other coefficient from the schematic.
THD+N is taken at 1 kHz and -3 dBFS from 20 Hz to 20 kHz, with the input noise of int1's .noise
run as seeded samples.

=============================== ================== ========= ========= ========= =========
Figure                          Limit              tt        ss_hot    ss_cold   ff_cold
=============================== ================== ========= ========= ========= =========
THD+N                           at most -70 dB     -87.2     -84.8     -86.4     -88.8
Loop phase margin               at least 45 deg    69.7      70.9      71.9      67.5
Unity-gain frequency            kHz                105.1     103.7     102.6     106.4
=============================== ================== ========= ========= ========= =========

The model clamps int2's output with C2 taking the rest, as the circuit's clamps across C2 alone
do. No bench compares its overload recovery with the transistors' yet.

The model leaves out harmonics of the transistor circuit, which grow with frequency. The tone
bench's transistor run carries a second harmonic of 1.6 mV on 0.8 V at 10 kHz (CI run on commit
50536d8, schematic, the run of the tone plot above), where the model's curve stays at the noise, so
the THD+N figures here are the model's alone and the circuit's can be higher. Against frequency the
model's THD+N rises above 2 kHz, where the loop gain falls and the third harmonic grows, to
-67.4 dB at 6 kHz and -3 dBFS, and drops back to the noise once the third harmonic leaves the band above 6.7 kHz
(``make curves`` on commit 7bfd73b, model with the tt coefficients of that commit, before the
integrator change, and not run again since).

.. image:: thd_n_tt.png

The agree bench compares the model with the whole transistor circuit on a 10 kHz tone at
-6 dBFS. It runs 79 us of the whole circuit, which CI can't hold, so CI cuts it and its row
stands in the pending list. It was run to its end with the agree_full bench, which ``make agree``
runs: at tt on commit e4676ab, the present circuit, with four other whole-circuit runs beside it,
and at ss_hot on the integrators as they stood before the settling change.

========== ========== ================= ================= ========== ==============
Corner     Commit     Transistors (V)   Model (V)         Difference CPU, whole
                                                                     circuit
========== ========== ================= ================= ========== ==============
tt         e4676ab    0.45022           0.45101           0.015 dB   29 minutes
ss_hot     65ae921    0.44544           0.44810           0.052 dB   39 minutes
========== ========== ================= ================= ========== ==============

The limit is 0.3 dB. ss_cold and ff_cold were not run.

Test counter
~~~~~~~~~~~~

From the CI run on commit af58673. The logic bench and the reset test run the RTL in Icarus,
and the flow takes the counter through the kit's stock OpenROAD flow and times the routed design
with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, each with a 5 % derate.

=============================== ================== =========
Figure                          Limit              Value
=============================== ================== =========
Counter bench failures          0                  0
Unknown outputs after reset     0                  0
Setup slack, slow               at least 0 ns      4.875
Hold slack, slow                at least 0 ns      0.397
Setup slack, fast               at least 0 ns      5.500
Hold slack, fast                at least 0 ns      0.137
Detailed-route violations       0                  0
=============================== ================== =========

The routed counter has 585 cells (104 flip-flops) on a core of 143 um by 140 um, as the flow
reported in a run outside CI on the same sources. CI runs no DRC on its GDS. One run of the kit's
minimal KLayout deck outside CI found 14 errors, all of them whole-die density rules, because no
metal fill is added.
