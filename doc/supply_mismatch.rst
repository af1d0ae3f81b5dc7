Supply rejection with mismatch
==============================

Written by tools/supply_table.tcl from the `signoff sim signoff/kislo.toml supply`
run (the command of `make supply-mismatch`), which ended
2026-12-21 00:12 UTC, on commit c47aff7, on the schematic.
Each sample is one draw of the kit's mismatch models with the fixed seed that
signoff gives its number.
The figure is the 10 MHz tone at the differential output against the tone on
vdd, and the limit is -35.0 dB on I and on Q.

slow_cold, worst -46.5 dB
-------------------------

.. list-table::
   :header-rows: 1

   * - sample
     - I (dB)
     - Q (dB)
     - worse (dB)
     - status
   * - 1
     - -49.0
     - -60.1
     - -49.0
     - met
   * - 2
     - -56.8
     - -68.4
     - -56.8
     - met
   * - 3
     - -63.8
     - -59.2
     - -59.2
     - met
   * - 4
     - -57.6
     - -48.6
     - -48.6
     - met
   * - 5
     - -54.6
     - -71.6
     - -54.6
     - met
   * - 6
     - -69.6
     - -62.6
     - -62.6
     - met
   * - 7
     - -57.0
     - -46.5
     - -46.5
     - met
   * - 8
     - -65.2
     - -63.0
     - -63.0
     - met
   * - 9
     - -63.0
     - -54.2
     - -54.2
     - met
   * - 10
     - -52.7
     - -61.7
     - -52.7
     - met
   * - 11
     - -55.2
     - -60.2
     - -55.2
     - met
   * - 12
     - -53.8
     - -61.3
     - -53.8
     - met
   * - 13
     - -59.4
     - -60.9
     - -59.4
     - met
   * - 14
     - -63.1
     - -51.2
     - -51.2
     - met
   * - 15
     - -69.6
     - -55.0
     - -55.0
     - met
   * - 16
     - -60.3
     - -68.6
     - -60.3
     - met
   * - 17
     - -49.5
     - -63.1
     - -49.5
     - met
   * - 18
     - -57.4
     - -53.2
     - -53.2
     - met
   * - 19
     - -57.7
     - -61.4
     - -57.7
     - met
   * - 20
     - -54.8
     - -56.2
     - -54.8
     - met
   * - 21
     - -56.1
     - -60.3
     - -56.1
     - met
   * - 22
     - -60.8
     - -65.2
     - -60.8
     - met
   * - 23
     - -59.8
     - -57.8
     - -57.8
     - met
   * - 24
     - -55.9
     - -59.4
     - -55.9
     - met
   * - 25
     - -51.1
     - -57.9
     - -51.1
     - met
   * - 26
     - -57.6
     - -54.3
     - -54.3
     - met
   * - 27
     - -51.8
     - -53.3
     - -51.8
     - met
   * - 28
     - -54.0
     - -57.2
     - -54.0
     - met
   * - 29
     - -48.8
     - -49.6
     - -48.8
     - met
   * - 30
     - -58.6
     - -55.1
     - -55.1
     - met

fast_hot, worst -42.9 dB
------------------------

.. list-table::
   :header-rows: 1

   * - sample
     - I (dB)
     - Q (dB)
     - worse (dB)
     - status
   * - 1
     - -58.8
     - -54.6
     - -54.6
     - met
   * - 2
     - -48.0
     - -52.5
     - -48.0
     - met
   * - 3
     - -45.2
     - -46.8
     - -45.2
     - met
   * - 4
     - -48.6
     - -54.3
     - -48.6
     - met
   * - 5
     - -54.7
     - -52.5
     - -52.5
     - met
   * - 6
     - -65.6
     - -70.0
     - -65.6
     - met
   * - 7
     - -63.4
     - -43.2
     - -43.2
     - met
   * - 8
     - -57.3
     - -53.3
     - -53.3
     - met
   * - 9
     - -53.7
     - -56.7
     - -53.7
     - met
   * - 10
     - -44.3
     - -61.2
     - -44.3
     - met
   * - 11
     - -61.5
     - -47.5
     - -47.5
     - met
   * - 12
     - -55.0
     - -55.5
     - -55.0
     - met
   * - 13
     - -49.1
     - -54.5
     - -49.1
     - met
   * - 14
     - -69.4
     - -61.0
     - -61.0
     - met
   * - 15
     - -56.7
     - -52.2
     - -52.2
     - met
   * - 16
     - -58.3
     - -51.8
     - -51.8
     - met
   * - 17
     - -60.5
     - -78.8
     - -60.5
     - met
   * - 18
     - -45.7
     - -44.9
     - -44.9
     - met
   * - 19
     - -55.3
     - -51.9
     - -51.9
     - met
   * - 20
     - -44.3
     - -57.6
     - -44.3
     - met
   * - 21
     - -49.1
     - -79.3
     - -49.1
     - met
   * - 22
     - -58.2
     - -58.6
     - -58.2
     - met
   * - 23
     - -50.3
     - -53.3
     - -50.3
     - met
   * - 24
     - -52.4
     - -50.4
     - -50.4
     - met
   * - 25
     - -45.0
     - -42.9
     - -42.9
     - met
   * - 26
     - -44.4
     - -51.2
     - -44.4
     - met
   * - 27
     - -44.6
     - -52.2
     - -44.6
     - met
   * - 28
     - -49.8
     - -56.7
     - -49.8
     - met
   * - 29
     - -45.7
     - -55.1
     - -45.7
     - met
   * - 30
     - -51.9
     - -46.0
     - -46.0
     - met

Every sample meets the limit.
