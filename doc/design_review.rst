Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had only the
specification, the locked limits and the architecture. Each worked concrete cases at the worst
corner and reported only faults it could show. The architecture was then fixed, and no limit was
eased. A second reading of the fixed architecture added the cases D1 to D3.

Each case keeps the test or run that covers it. Where that run is not built yet, the case stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 38 28 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - The comparator budget assumed a 10 ns delay. With delay varying as slope^-1/3, the slope
       change between zero and +-90 % input alone costs the whole 2 ns row, and the common-mode
       move of the single-ended carrier was not counted.
     - Comparator delay at most 5 ns at 0.3 mV/ns, carrier weight 9/20, ripple ratio about 0.16 at
       zero input, common-mode term at most 0.2 ns, spread taken per edge direction.
     - ``pwm_cmp`` bench (delay against slope and common mode), ``delay`` bench (each edge's
       delay and the ripple ratio).
   * - R2
     - serious
     - A carrier set by IBIAS and cap_cmim moves the loop's unity-gain frequency by 1.49 over
       corners, so recovery at ss takes 23 us against 20 us.
     - Carrier charge current VDD/R_T from an rppd R_T. Clamps on both integrators.
     - ``startup`` bench at every corner. The model's print of fu is not built yet.
   * - R3
     - serious
     - Without decoupling the bridge current reversal rings the on-chip PVDD by +-0.46 V through
       1 nH.
     - About 1 nF of damped MOS decoupling inside the bridge cell. Non-overlap logic on VDD.
     - Project rows ``supply_bounce_*`` from the ``efficiency`` and ``delay`` benches.
   * - R4
     - serious
     - Body-diode clamping during dead time puts about 2.0 V across off devices at ff_cold.
     - Dead time at most 3 ns, incoming switch on once the outgoing gate is off.
     - Project rows ``device_stress_*`` and ``dead_time``.
   * - R5
     - moderate
     - Measuring at 40 us lets a design that settles at 45 us read 6 mV of offset.
     - Settle 60 us. Two successive 5 us windows must agree within a tenth of the row's limit or
       no figure is printed.
     - Every whole-circuit bench, through ``varpwm.post``.
   * - R6
     - moderate
     - A DC output taken from the counted duty reads 5 % high at ss_hot, because the duty also
       covers the switch drop.
     - The DC output is the mean of V(OUTP) - V(OUTN) over whole carrier periods.
     - ``tests/test_post.py`` (legs with 50 mV of drop each).
   * - R7
     - moderate
     - TEST falling mid-frame used to cut the frame into a valid-looking word.
     - 27-bit frame with start, parity and stop bits. A frame in progress finishes before TEST low
       acts, and reset is released synchronously to CLKT.
     - ``tests/test_measure.py`` (a cut frame must fail). The logic bench is not built yet.
   * - R8
     - moderate
     - The CPU estimate left out the test clock's edges and the fault reruns.
     - CLKT and TEST start at the end of settling. The bench table is corrected from measured runs.
     - CPU time of each whole-circuit bench, recorded in the datasheet.
   * - D1
     - serious
     - With 25 mA DC flowing out of OUTP at ss_hot, a non-overlap generator that waits for the
       leg to cross mid-swing stalls: the NMOS body diode holds OUTP below ground and only the
       incoming PMOS can lift it, so the edge waits about 0.35 us for the load current to decay.
     - Each main switch is released by the other main gate alone, never by the leg voltage.
     - Project row ``dead_time`` from the ``bridge`` bench at 25 mA (0.23 ns to 0.50 ns over the
       corners). The whole-circuit efficiency run does not run yet.
   * - D2
     - serious
     - Start-up and recovery were measured against the record's own final value, so an output
       latched at a rail after the overload, or a bridge that never starts, read as settled.
     - The input sits at +30 % of full scale before and after the overload. No figure is printed
       unless the final value is within 1 % of full scale of twice the input and both legs switch
       in every carrier period of the final window.
     - ``tests/test_post.py`` (latched output and dead bridge must fail). The ``startup`` bench does
       not run yet.
   * - D3
     - serious
     - During dead time the body diodes clamp a leg 0.5 V to 0.7 V beyond the rail, so at ff_cold
       with +-90 % input an off device sees 1.8 V to 2.1 V against the 1.65 V limit.
     - Catch sections on each leg turn on as the outgoing main gate passes its threshold and hold
       the leg near the rail through the dead time.
     - Project rows ``device_stress_*``. The ``bridge`` bench gives 1.32 V to 1.44 V at 25 mA; the
       ``delay`` bench at +-90 % input does not run yet.
