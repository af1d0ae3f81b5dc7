Supply rejection with mismatch
==============================

Written by tools/supply_table.tcl from the `signoff sim signoff/kislo.toml supply`
run (the command of `make supply-mismatch`), which ended
2026-12-20 17:46 UTC, on commit 99f0dd1-dirty, on the schematic.
Each sample is one draw of the kit's mismatch models with the fixed seed that
signoff gives its number.
The figure is the 10 MHz tone at the differential output against the tone on
vdd, and the limit is -35.0 dB on I and on Q.

slow_cold, worst -45.3 dB
-------------------------

.. list-table::
   :header-rows: 1

   * - sample
     - I (dB)
     - Q (dB)
     - worse (dB)
     - status
   * - 1
     - -45.3
     - -53.9
     - -45.3
     - met
   * - 2
     - -59.7
     - -56.5
     - -56.5
     - met
   * - 3
     - -54.0
     - -53.5
     - -53.5
     - met
   * - 4
     - -55.5
     - -50.2
     - -50.2
     - met
   * - 5
     - -51.3
     - -56.7
     - -51.3
     - met
   * - 6
     - -57.2
     - -53.1
     - -53.1
     - met
   * - 7
     - -57.6
     - -49.7
     - -49.7
     - met
   * - 8
     - -58.9
     - -67.2
     - -58.9
     - met
   * - 9
     - -52.2
     - -54.4
     - -52.2
     - met
   * - 10
     - -51.1
     - -54.3
     - -51.1
     - met
   * - 11
     - -59.8
     - -53.4
     - -53.4
     - met
   * - 12
     - -52.5
     - -61.5
     - -52.5
     - met
   * - 13
     - -53.6
     - -58.3
     - -53.6
     - met
   * - 14
     - -60.9
     - -49.8
     - -49.8
     - met
   * - 15
     - -57.6
     - -50.6
     - -50.6
     - met
   * - 16
     - -55.3
     - -55.5
     - -55.3
     - met
   * - 17
     - -56.1
     - -56.1
     - -56.1
     - met
   * - 18
     - -52.6
     - -58.2
     - -52.6
     - met
   * - 19
     - -53.2
     - -59.0
     - -53.2
     - met
   * - 20
     - -78.9
     - -56.8
     - -56.8
     - met
   * - 21
     - -60.2
     - -59.7
     - -59.7
     - met
   * - 22
     - -61.4
     - -56.2
     - -56.2
     - met
   * - 23
     - -56.2
     - -55.5
     - -55.5
     - met
   * - 24
     - -58.2
     - -55.7
     - -55.7
     - met
   * - 25
     - -58.8
     - -59.4
     - -58.8
     - met
   * - 26
     - -56.5
     - -59.3
     - -56.5
     - met
   * - 27
     - -56.3
     - -61.7
     - -56.3
     - met
   * - 28
     - -56.3
     - -52.4
     - -52.4
     - met
   * - 29
     - -54.3
     - -57.8
     - -54.3
     - met
   * - 30
     - -60.4
     - -51.5
     - -51.5
     - met

fast_hot, worst -40.9 dB
------------------------

.. list-table::
   :header-rows: 1

   * - sample
     - I (dB)
     - Q (dB)
     - worse (dB)
     - status
   * - 1
     - -54.6
     - -52.9
     - -52.9
     - met
   * - 2
     - -51.6
     - -51.2
     - -51.2
     - met
   * - 3
     - -66.6
     - -51.9
     - -51.9
     - met
   * - 4
     - -48.9
     - -58.3
     - -48.9
     - met
   * - 5
     - -54.1
     - -54.7
     - -54.1
     - met
   * - 6
     - -57.9
     - -61.2
     - -57.9
     - met
   * - 7
     - -53.4
     - -44.8
     - -44.8
     - met
   * - 8
     - -66.8
     - -49.9
     - -49.9
     - met
   * - 9
     - -49.1
     - -54.2
     - -49.1
     - met
   * - 10
     - -52.6
     - -58.8
     - -52.6
     - met
   * - 11
     - -61.4
     - -76.3
     - -61.4
     - met
   * - 12
     - -50.5
     - -52.5
     - -50.5
     - met
   * - 13
     - -46.2
     - -60.9
     - -46.2
     - met
   * - 14
     - -55.0
     - -54.0
     - -54.0
     - met
   * - 15
     - -50.4
     - -51.7
     - -50.4
     - met
   * - 16
     - -57.1
     - -49.2
     - -49.2
     - met
   * - 17
     - -43.2
     - -46.7
     - -43.2
     - met
   * - 18
     - -47.0
     - -53.3
     - -47.0
     - met
   * - 19
     - -55.0
     - -54.4
     - -54.4
     - met
   * - 20
     - -53.4
     - -47.5
     - -47.5
     - met
   * - 21
     - -77.9
     - -60.4
     - -60.4
     - met
   * - 22
     - -59.4
     - -71.2
     - -59.4
     - met
   * - 23
     - -50.1
     - -47.9
     - -47.9
     - met
   * - 24
     - -58.7
     - -55.2
     - -55.2
     - met
   * - 25
     - -40.9
     - -41.9
     - -40.9
     - met
   * - 26
     - -46.8
     - -49.0
     - -46.8
     - met
   * - 27
     - -43.3
     - -50.1
     - -43.3
     - met
   * - 28
     - -55.7
     - -49.1
     - -49.1
     - met
   * - 29
     - -47.6
     - -52.3
     - -47.6
     - met
   * - 30
     - -53.3
     - -52.9
     - -52.9
     - met

Every sample meets the limit.
