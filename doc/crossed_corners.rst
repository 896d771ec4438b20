Crossed corners
===============

The locked corners (tt, ss_hot, ss_cold, ff_cold) move process, supply and temperature together. We
also run every block testbench once at 7 crossed corners, where they move apart, to see how much
margin each block keeps there. These corners are not sign-off corners and are not run in CI. Every
run is on the schematic, and the PVDD parameter always equals VDD.

- ff_lv_hot: ff, 1.08 V, 70 C, res, cap and hbt typical
- ss_lv_cold_bcs: ss, 1.08 V, -10 C, res bcs, cap bcs, the rest typical
- ff_hv_cold_wcs: ff, 1.32 V, -10 C, res wcs, cap wcs, the rest typical
- sf_lv_cold: sf, 1.08 V, -10 C, res, cap and hbt typical
- sf_lv_hot: sf, 1.08 V, 70 C, res, cap and hbt typical
- fs_lv_cold: fs, 1.08 V, -10 C, res, cap and hbt typical
- fs_lv_hot: fs, 1.08 V, 70 C, res, cap and hbt typical

The limits are those of the rows in ``signoff/varpwm.toml`` and ``signoff/varpwm.limits.toml`` whose
figure the bench prints. Where a bench prints a figure more than once, the table gives the value
nearest its limit. Values in bold miss the limit.

``make crossed`` runs ``design/crossed.py`` with ``design/crossed.toml``. The runs below took 23 CPU
minutes from 2026-12-22 17:00 to 17:03, on commit 27ad9a4.

=================================== ============ ========= ========= ============== ============== ========== ========= ========== =========
Figure                              Limit        Unit      ff_lv_hot ss_lv_cold_bcs ff_hv_cold_wcs sf_lv_cold sf_lv_hot fs_lv_cold fs_lv_hot
=================================== ============ ========= ========= ============== ============== ========== ========= ========== =========
``noise.in_uvrms``                  at most 12   uVrms     10.09     8.543          8.616          8.633      10.29     8.602      10.71
``int1_loop.dm_pm_deg``             at least 55  deg       85.58     83.23          102            92.14      85.24     91.8       83.86
``int1_loop.cm_pm_deg``             at least 45  deg       69.08     67.55          79.86          73.23      68.94     73.11      69.29
``int2_loop.dm_pm_deg``             at least 55  deg       82.25     80.8           85.24          83.16      82.9      82.62      82.4
``int2_loop.cm_pm_deg``             at least 45  deg       77.16     74.74          87.5           80.02      76.5      80.39      76.59
``carrier.overshoot_pct``           at most 25   %         9.838     9.87           10.07          9.975      9.831     9.942      9.797
``carrier.startup_us``              at most 20   us        9         8              9              9          9         9          9
``pwm_core.delay_max_ns``           at most 5    ns        4.404     4.539          4.361          3.899      4.19      3.654      3.833
``bridge.dead_time_ns``             at most 3    ns        1.652     1.831          1.458          1.758      1.806     1.667      1.7
``bridge.supply_bounce_v``          at most 0.1  V         0.04536   0.02786        0.07784        0.03396    0.03689   0.03302    0.03599
``bridge.device_stress_v``          at most 1.65 V         1.173     1.371          1.411          1.235      1.181     1.2        1.198
``bridge.edge_max_ns``              at most 2    ns        1.04      1.25           1              1.01       1.25      1.19       1.17
``bridge.edge_min_ns``              at least 0.5 ns        0.65      0.56           0.65           0.58       0.6       0.62       0.65
``sequencer.release_periods``       exactly 8    periods   8         8              8              8          8         8          8
``sequencer.stop_delay_ns``         at most 1000 ns        900.6     900.8          900.4          900.7      900.7     900.7      900.7
``sequencer.bias_after_run_ns``     at least 0   ns        0.45      0.69           0.32           0.55       0.56      0.58       0.58
``sequencer.late_stop_run_mv``      at most 100  mV        4.47      1.08           9.508          1.237      2.305     2.219      2.889
``sequencer.toggles_after_release`` at most 0    crossings 0         0              0              0          0         0          0
=================================== ============ ========= ========= ============== ============== ========== ========= ========== =========

Misses
------

Every figure met its limit at every crossed corner.

Failed runs
-----------

Every run printed its figures.
