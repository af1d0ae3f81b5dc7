Crossed corners
===============

Written by tools/crossed_table.tcl from the `signoff sim signoff/crossed.toml`
runs (the commands of `make crossed`), the last of which ended
2026-12-20 22:33 UTC, on commit c47aff7, on the schematic, with no mismatch.
The benches are each block's shortest (phases, stability, noise and
conversion) at the crossings of process, supply, temperature and passives that
the specification's ranges allow, and the conversion, phases and noise at the
band edges (LO at 925.2 and 959.8 MHz) at typ and fast_hot. The corners signed
off in CI are typ, slow_cold, slow_hot and fast_hot, and stay as they are.

Places:

- ss_cold: ss, 1.08 V, -40 C, typ passives
- ff_low_hot: ff, 1.08 V, 85 C, bcs passives
- ss_bcs_hot: ss, 1.08 V, 85 C, bcs passives
- ff_wcs_cold: ff, 1.32 V, -40 C, wcs passives
- typ_925: tt, 1.2 V, 27 C, typ passives, LO 925.2 MHz
- typ_960: tt, 1.2 V, 27 C, typ passives, LO 959.8 MHz
- fast_hot_925: ff, 1.32 V, 85 C, bcs passives, LO 925.2 MHz
- fast_hot_960: ff, 1.32 V, 85 C, bcs passives, LO 959.8 MHz

stability
---------

.. list-table::
   :header-rows: 1

   * - place
     - tia_phase_margin (deg, at least 45)
     - cmfb_phase_margin (deg, at least 45)
   * - ss_cold
     - 98.71
     - 88.44
   * - ff_low_hot
     - 98.72
     - 90.57
   * - ss_bcs_hot
     - 99.19
     - 92.78
   * - ff_wcs_cold
     - 102.2
     - 92.44

phases
------

.. list-table::
   :header-rows: 1

   * - place
     - phase_matching (ps, at most 10)
     - phase_overlap (ps, at most 0)
     - phase_spread_target (ps, at most 2, stretch)
     - edge_spacing_target (ps, at most 2, stretch)
   * - ss_cold
     - 0.4423
     - 0
     - 0.4423
     - 0.1529
   * - ff_low_hot
     - 0.1956
     - 0
     - 0.1956
     - 0.08163
   * - ss_bcs_hot
     - 0.4227
     - 0
     - 0.4227
     - 0.1435
   * - ff_wcs_cold
     - 0.1387
     - 0
     - 0.1387
     - 0.05557
   * - typ_925
     - 0.2068
     - 0
     - 0.2068
     - 0.09676
   * - typ_960
     - 0.2061
     - 0
     - 0.2061
     - 0.1019
   * - fast_hot_925
     - 0.1346
     - 0
     - 0.1346
     - 0.06168
   * - fast_hot_960
     - 0.1428
     - 0
     - 0.1428
     - 0.06241

noise
-----

.. list-table::
   :header-rows: 1

   * - place
     - noise_figure (dB, at most 4, stretch)
   * - ss_cold
     - 3.086
   * - ff_low_hot
     - 4.243 (missed, gates nothing)
   * - ss_bcs_hot
     - 4.46 (missed, gates nothing)
   * - ff_wcs_cold
     - 3.04
   * - typ_925
     - 3.69
   * - typ_960
     - 3.821
   * - fast_hot_925
     - 4.022 (missed, gates nothing)
   * - fast_hot_960
     - 4.116 (missed, gates nothing)

conversion
----------

.. list-table::
   :header-rows: 1

   * - place
     - conversion_gain (dB, at least 30)
     - rejection_20mhz (dB, at least 25)
     - active_power (mW, at most 25)
   * - ss_cold
     - 35.15
     - 32.96
     - 11.81
   * - ff_low_hot
     - 33.66
     - 29.72
     - 12.97
   * - ss_bcs_hot
     - 33.97
     - 30.21
     - 11.93
   * - ff_wcs_cold
     - 34.53
     - 34.15
     - 17.99
   * - typ_925
     - 34.62
     - 32.47
     - 14.69
   * - typ_960
     - 34.25
     - 32.6
     - 14.87
   * - fast_hot_925
     - 33.98
     - 29.38
     - 17.87
   * - fast_hot_960
     - 33.2
     - 28.62
     - 18.11

Every binding value meets its limit.
