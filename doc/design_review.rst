Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had only the
specification, the locked limits and the architecture. Each worked concrete cases at the worst
corner and reported only faults it could show. The architecture was then fixed, and no limit was
eased. A second reading of the fixed architecture added the cases D1 to D3. The first whole
circuit was then read and simulated, and the changed architecture (start-up, edge rate, bench
timing, CPU budget) was reviewed again, which added R9 to R15. A third review of the whole
circuit's cost, its supply and its settling added R16 to R22.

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
     - ``startup`` bench at every corner, and the unity-gain frequency that the ``model`` bench
       prints at every corner (95 kHz to 100 kHz).
   * - R3
     - serious
     - Without decoupling the bridge current reversal rings the on-chip PVDD by +-0.46 V through
       1 nH.
     - 3 nF of MOS decoupling behind 0.25 ohm inside the bridge cell, and two pads on each supply rail. Non-overlap logic on VDD.
     - Project rows ``supply_bounce_*`` from the ``efficiency`` and ``delay`` benches.
   * - R4
     - serious
     - Body-diode clamping during dead time puts about 2.0 V across off devices at ff_cold.
     - Dead time at most 3 ns, incoming switch on once the outgoing gate is off.
     - Project rows ``device_stress_*`` and ``dead_time``.
   * - R5
     - moderate
     - Measuring at 40 us lets a design that settles at 45 us read 6 mV of offset.
     - Settle 20 us after EN (the release comes on the eighth rising CLKC edge after EN). Two
       successive 5 us windows must agree within a tenth of the row's limit or no figure is printed.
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
     - ``tests/test_measure.py`` (a cut frame must fail), and the ``logic`` bench, whose
       counter bench drops TEST at each of the 27 bit positions of a frame.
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
     - Project row ``dead_time`` from the ``bridge`` bench at 25 mA, and the whole-circuit
       ``efficiency`` run at every corner.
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
     - Project rows ``device_stress_*`` from the ``bridge``, ``efficiency`` and ``delay`` benches,
       the last at +-90 % input.
   * - R9
     - serious
     - The legs switched in 0.15 ns and overshot the rails by 85 mV and 137 mV at idle. Separately,
       any looser step control stopped the whole-circuit transient with 'timestep too small' at a
       comparator or bridge edge.
     - Main gates turn on through rppd resistors and off through strong drivers, so the legs switch
       in 0.55 ns to 1.15 ns. The catch PMOS and NMOS have separate interlocked gates. The stops
       were traced to Newton iterates that diverge to NaN across a fast switching step in the
       driver chain on bond-wire supplies; the benches keep reltol 1e-4 with the edge probes.
     - Project rows ``edge_time_max`` and ``edge_time_min`` with ``dead_time``, ``device_stress_*``
       and ``supply_bounce_*``. The bisection and option runs are recorded in the failure notes.
   * - R10
     - serious
     - After EN the output sat at -1.1 V mean for about 3 us while the carrier started and the
       integrators wound up.
     - Sequencer cell: both legs low and the integrators reset until the eighth rising CLKC edge
       after EN, release on that edge. int1 shorts its outputs and summing nodes differentially,
       int2 its outputs, its zero nodes and R2, through 16 um switches. The carrier's servo filter
       is bypassed in hold, so the mid-level has settled at release.
     - ``sequencer`` bench (rows ``sequencer_*``) and the project row ``pop`` from ``idle``.
   * - R11
     - serious
     - 25 s of CPU a microsecond put the whole-circuit benches out of CI.
     - Shorter benches (20 us of settling, 10 kHz tone). ``make speed`` reports the cost of idle and
       count after settling. The 4 s a microsecond aimed at is not reached (about 25 s).
     - ``make speed``; CPU and wall time of each bench in the closing figures of the README.
   * - R12
     - serious
     - The two-window mean check can't pass on a tone.
     - DC benches keep it, and efficiency takes its windows 5 us later because the 10 mW step
       settles with the loop's slowest pole. The tone bench fits the fundamental with harmonics 2 to 5 over each half
       of its 100 us period and compares the two amplitudes. Start-up checks each final window
       against twice the input.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` (a settled tone passes, a growing one
       fails, a steady harmonic does not leak into the half fits).
   * - R13
     - serious
     - Releasing the integrators from zero makes the comparator offset a first-period duty error,
       so a per-period pop limit fails on mismatch alone.
     - The pop is the largest mean over any ten successive carrier periods.
     - Row ``pop`` over the ten mismatch samples at tt.
   * - R14
     - moderate
     - The bridge current reverses through both PVDD and PVSS wires, and the bounce after an
       overload was not checked.
     - Two pads each for PVDD and PVSS in the board model, and 3 nF of decoupling behind 0.25 ohm.
       Bounce and stress rows over the overload.
     - Project rows ``supply_bounce_overload`` and ``device_stress_overload`` from ``startup``.
   * - R15
     - moderate
     - EN falling mid-period cut the bridge and left a partial period with a mean up to VDD/4.
     - The sequencer stops the bridge on the next rising CLKC edge and removes the bias after it.
     - ``sequencer`` rows ``sequencer_stop`` and ``sequencer_bias_order``. The ``startup`` bench's EN
       low pulse gives ``pop_en_fall`` and ``pop_en_rise_again``.
   * - R16
     - serious
     - The analog supply had no decoupling. On-chip VDD to VSS rang +-19 mV at about 5 GHz after
       every comparator and CLKC edge at tt, while the comparator decides.
     - A decoupling cell (cells/decap.spice), 200 pF of PMOS gate behind 1 ohm between VDD and VSS.
     - Project rows ``vdd_bounce_efficiency`` and ``vdd_bounce_delay`` (at most 10 mV) at every
       corner. ``make speed`` before and after.
   * - R17
     - serious
     - 25 s of CPU a simulated microsecond kept the count, startup, tone and agree rows out of CI.
       Every stop with looser control falls on the step in which the comparator starts to switch.
     - reltol stays 1e-4. The edge probes are replaced by a step hint on the comparator's first
       stage (a windowed sine of its output difference), so trtol is back to 7. The decoupling
       removes the picosecond steps at CLKC edges. The whole-circuit decks solve with KLU.
     - ``make speed`` and the robustness sweep (``make sweep``, doc/sweep.rst), which keeps every
       stop. The sweep of the first hint stopped three mismatch samples. With the present hint,
       held by bias_en, and KLU, all 17 runs on commit 29d9be0 ran to their end, at 5,100 to 5,560
       iterations and 15.7 s to 25.0 s of CPU a microsecond on a loaded machine, not the 3,300
       and 13 s aimed at. chgtol 1e-12 gave about a quarter fewer iterations but stopped the
       startup and bridge benches within 1 ns source edges. Open in ``signoff/pending`` (speed).
   * - R18
     - serious
     - A slow closed-loop pole next to int2's zero left a tail of about 5 us after release and
       after overload.
     - Rz raised to 0.8 R2, C2 lowered to 16 pF, C1 raised to 30 pF and int2's clamps lowered
       to 0.35 V, which gives 102.5 kHz to 106.2 kHz. int2's clamps now sit across C2 alone, so
       C2 no longer winds up to the clamp during an overload. Recovery is 15.5 us to 18.5 us on
       transistors, within the row's 20 us but not the 15 us budgeted: after the overload the
       output undershoots by about 25 mV and the rest decays with a time constant of about
       6.5 us, the same tail that a -1 dBFS tone shows after release.
     - ``startup`` bench at every corner in CI (rows ``startup`` and ``overload_recovery``),
       row ``pop`` over the ten mismatch samples, unity-gain frequency printed by ``model``.
   * - R19
     - serious
     - The list of runs added up to about 2,500 us, not 2,300 us, and left nothing for the block
       benches, the model, the flow and the faults.
     - At most 13 s of CPU a microsecond for 75 minutes on eight cores. Idle stays at tt.
     - CI's wall time and CPU minutes in the closing figures of the README.
   * - R20
     - serious
     - A 32.768 MHz CLKT pulse with 1 ns edges costs about 24 timepoints a cycle.
     - CLKT is an event-driven digital clock (d_osc) straight into d_cosim. TEST rises between
       release and the next carrier edge, and the DC output is taken over the window's last 10 us.
     - ``make speed`` prints count beside idle. ``tests/test_post.py`` (count record).
   * - R21
     - serious
     - At 90 kHz the plain estimate of settling to 1 % is already 16.3 us, and a bench that measured
       from 20 us after EN saw up to three times the 1 % bound.
     - fu at least 98 kHz at every corner. DC benches and the agree bench measure from 25 us
       after EN, the delay bench too (its zero-input step now lasts 35 us). The tone bench
       measures from 40 us after EN, because at -1 dBFS the release transient's tail was still
       0.5 mV at 30 us, above what its half-period check allows.
     - ``model`` (unity-gain frequency at every corner), the two-window self-checks.
   * - R22
     - serious
     - A hint centred on zero comparator input misplaces the short steps by the comparator's
       offset, and on the extracted core the comparator's inner nets are renamed.
     - The hint reads the first-stage outputs of pwm_cmp (``load_p`` and ``load_n``), which are
       ports of pwm_cmp and so nets of pwm_core with the same names in the schematic and in the
       extracted netlist. The layout labels both in its top cell.
     - Robustness sweep over the ten mismatch samples and at every corner, on the extracted core
       (``doc/sweep.rst``).
   * - R23
     - moderate
     - EN falling with CLKC low before the release edge latched count 7, so the bridge ran about
       300 ns with EN low.
     - The clock's stop edge waits for bias_en and a slow gate pull-down.
     - Row ``sequencer_late_stop``.
   * - R24
     - moderate
     - Documents said eight hold periods, gave no EN or TEST timing, and gave the model's THD+N as
       the chip's.
     - Datasheet and README give the release edge, EN after the supplies, TEST low after power-up,
       model-only THD+N.
     - None (documents).
