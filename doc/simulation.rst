Simulation
==========

Every chain bench simulates the five leaf cells as transistors, with junction
areas and estimated wire loads, and the sequencer as the kit's transistor-level
cells. The signed-off corners are those of the limits: typ (tt, 1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff,
1.32 V, 85 C), with wcs passives at the slow corners and bcs at the fast one.
ngspice runs one thread a run, and signoff runs up to eight runs at once.

Benches
-------

The benches are plain ngspice decks in ``benches/``. They take their supply,
2xLO drive, reference current, enables, reference clock and output loads from
shared includes there, and their frequencies, levels and read windows from
``benches/conditions.spice``. A run's own ``.param`` lines (a corner's
parameters or a ``signoff sim --at`` setting) override those of the include in
the post-processing as in ngspice. Each deck writes its waveforms, and a Tcl
script in ``benches/post/`` turns them into figures with ``tcl/measure.tcl``
and ``tcl/edges.tcl``. Gains are referred to half the source EMF, which is the
port voltage of a matched port.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - bench
     - what it reads
   * - conversion
     - The tone at 0, 180 and 90 degrees over 0.4 to 0.5 us. The reversed pair
       gives the offset, each channel gets its own gain, and the lower is
       printed. The run fails when the port reflects more than -10 dB or the
       runs' first phase-0 edges differ. Also power and the LNTA current.
   * - blocker
     - One pair for each level (none and -20 dBm) on the same timeline from
       t = 0, read from 0.50 to 0.60 us, where a two-pole response at 2 and
       4 MHz is within 0.05 dB of its final value. The run fails when the
       blocker at the LNTA drain is under 5 mV or under ten times its absence.
   * - supply
     - The 10 MHz tone at the outputs against the tone at the pin, three
       mismatch samples a corner.
   * - powerdown
     - idd of the macro, of each block and of the logic on supplies of their
       own, averaged over whole refclk periods that start low.
   * - wakeup
     - The last exit from a 1% band of vcmo, the LNTA gate and the TIA common
       mode at inputs and outputs through 50 ns running means (the RF node
       printed apart), and the 1 MHz tone as the difference of two windows
       half a period apart.
   * - stability
     - kislo_rx with the phases held. Each TIA's differential loop is broken
       at both feedback pins in antiphase and its common-mode loop at the CMFB
       output, by a voltage and a current injection.
   * - noise
     - An estimate from .noise of the chain's own LNTA input network into
       110 ohm and the TIA's input noise, with the 50 ohm source at 290 K at
       every corner. ngspice has no periodic noise analysis.
   * - baseband
     - An .ac of the poles and TIAs driven as by the mixer, 20 MHz against
       1 MHz.
   * - phases, startup
     - lo_core alone with its chain loads: high times at half supply, edge
       spacing, conduction and overlap at the switch threshold, power, the
       response to a supply step, and the first phase after the hold for
       eight release points over one 2xLO period.

Integration
-----------

The trapezoidal rule rings on the switch-gate edges, so the configuration's
setting is gear. Gear with reltol = 1e-4 is the reference, and a faster setting
stays only where it reads the bench's gain, rejection and compression within
0.2 dB of the reference at typ and at fast_hot. ``make reference BENCH=...
CORNER=...`` (``tools/reference.tcl``) reruns a bench's deck from the folder of
its last ``signoff sim`` with the reference integration, one run for each loop
value of the deck, and prints both sets of figures.

The comparisons on the present netlists were run on 2026-12-20 from the deck of
``signoff sim signoff/kislo.toml conversion --corner typ`` (commit f021922,
schematic), with the corner's models substituted for fast_hot. Each turn ran as
its own ngspice run, with eight to eleven runs sharing the eight cores.

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 36 20

   * - deck
     - corner
     - setting
     - figures and difference from the reference
     - ngspice analysis CPU a turn
   * - conversion
     - typ
     - gear, reltol = 1e-4 (reference)
     - gain I 34.52, Q 34.53 dB, rejection 32.52 dB, 14.76 mW
     - 1340 to 1416 s
   * - conversion
     - typ
     - gear, trtol = 20 (the deck)
     - gain I -0.18, Q -0.02 dB, rejection +0.02 dB
     - about 360 s (1068 s elapsed for three)
   * - conversion
     - typ
     - trapezoidal, trtol = 20, xmu = 0.4, KLU
     - gain I -0.86, Q -0.41 dB, rejection -0.69 dB
     - 194 to 201 s
   * - conversion
     - typ
     - trapezoidal, default trtol, xmu = 0.4, KLU
     - gain I -0.31, Q -0.31 dB, rejection -0.03 dB
     - 460 to 480 s
   * - conversion
     - fast_hot
     - gear, reltol = 1e-4 (reference)
     - gain I 33.84, Q 33.85 dB, rejection 29.42 dB, 17.88 mW
     - 1432 to 1449 s
   * - conversion
     - fast_hot
     - gear, trtol = 20 (the deck)
     - gain I +0.12, Q +0.05 dB, rejection -0.01 dB (the deck's signoff sim
       of commit 3ec11b2, whose netlists and deck are the same)
     - not recorded

The conversion deck's gear with trtol = 20 therefore meets the acceptance at
both corners. The damped trapezoidal rule (xmu below 0.5) halves the time but
misses it, so it was not adopted.

Earlier comparisons, on the netlists of the first lo_core and LNTA (commit
558c1d5 with the TIA probes, schematic, 2026-12-20), with eight to twelve runs
sharing the cores:

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 36 20

   * - deck
     - corner
     - setting
     - difference from the reference
     - ngspice analysis CPU, setting / reference
   * - conversion
     - fast_hot
     - gear, trtol = 20
     - gain I +0.19, Q +0.16 dB, rejection +0.21 dB
     - 2228 s / 8437 s
   * - conversion
     - fast_hot
     - gear, trtol = 10
     - gain I +0.05, Q +0.02 dB, rejection +0.04 dB
     - 2627 s / 8437 s
   * - blocker
     - typ
     - gear, trtol = 20
     - gain -0.36 dB, compression -0.33 dB (-20 dBm), -0.12 dB (-17 dBm)
     - about 2250 s / 11498 s
   * - blocker
     - typ
     - trapezoidal, trtol = 20
     - gain -0.11 dB, compression -0.44 dB, -0.06 dB
     - 1919 s / 11498 s
   * - blocker
     - typ
     - gear, trtol = 10
     - gain -0.12 dB, compression -0.06 dB, -0.11 dB
     - 3331 s / 11498 s
   * - blocker
     - typ
     - gear, default tolerances
     - gain -0.02 dB, compression +0.02 dB, -0.03 dB
     - 3365 s / 11498 s

The blocker deck runs gear with trtol = 20 and the pairs without a blocker and
at -20 dBm only, because the accurate settings did not fit CI's 120 minutes. Its
comparison stands from the first netlists (-0.33 dB on the compression at typ)
and was not repeated on the present ones, because the reference takes about
four CPU-hours a corner. The -17 dBm stretch row is not measured. The supply
deck keeps gear at the default tolerances, the wake-up and power-down decks run
the trapezoidal rule with trtol = 20 (the wake-up with KLU), and the phases and
start-up decks run the reference itself. The wake-up, supply and power-down
decks were not compared with the reference: the wake-up's reference would take
about four CPU-hours a corner.

The wake-up's trapezoidal rule is not damped, and it shows in the TIA input
common mode. A deck of kislo_rx alone, taken from its operating point with the
phases held, the LO released at 50 ns, the 1 MHz wanted tone and the -20 dBm
blocker, was run to 1.05 us at fast_hot on the Cb of commit c47aff7, once
with the conversion deck's setting (gear, trtol = 20) and once with the
wake-up deck's (trapezoidal, trtol = 20, KLU); neither is the reference. Read
through the wake-up's 50 ns running mean, the common mode of the I and Q TIA
inputs stays within 0.05% of its level from 250 ns after the release with
gear, and wanders by up to 0.58% with the trapezoidal rule, I and Q in
antiphase, to the end of the run. The wake-up run at fast_hot of the same
commit shows the same antiphase wander (0.76% worst, 240 ns after the
release), which suggests that the wake-up's excursions after the release,
and perhaps its 1.3 dB gap between the I and Q gains at fast_hot, come in
part from the integration and not from the circuit; the wake-up deck itself
was not run with gear. Gear took 1.8 times as long on that
deck (758 s against 425 s), which would put the wake-up at fast_hot near 100
minutes, so the wake-up deck keeps the trapezoidal rule and its figures carry
this error, on the pessimistic side for the settling.

Cost
----

In a transient of the chain, ngspice spends about 90% of its time loading the
device models, so the cost grows with the number of transistors times the
Newton iterations. A 60 ns piece of the conversion deck at typ (five runs on
the cores) took 18743 iterations over 3026 accepted and 1350 rejected time
points with gear and trtol = 20, and 9152 iterations over 1452 and 276 with
the trapezoidal rule and KLU. lo_core's 167 transistors are about two thirds of
the analog chain's, and the sequencer's cells add about 420 more in the
wake-up and power-down benches.

Time of each bench at each corner, in minutes of ngspice's elapsed time of each
one-thread run (supply and phases: one entry a mismatch sample), from the
clean-clone CI run of commit d1916c6 on 2026-12-21, which took 57 minutes on
eight cores with no other job on them. ``make results`` prints the same table
for the last ``signoff run`` (``tools/bench_times.tcl``).

.. list-table::
   :header-rows: 1

   * - bench
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - wakeup
     - 39.4
     - 34.9
     - 32.9
     - 44.8
   * - blocker
     - 22.0
     - 17.7
     - 17.0
     - 22.5
   * - conversion
     - 13.2
     - 10.7
     - 10.6
     - 15.4
   * - supply
     - 8.0 + 8.4 + 9.0
     - 6.9 + 6.8 + 6.8
     - 5.3 + 5.5 + 5.5
     - 8.0 + 7.9 + 8.2
   * - powerdown
     - 2.4
     - 2.2
     - 2.6
     - 2.7
   * - phases (core)
     - 0.7 + 0.6 + 0.7 + 0.6 + 0.7
     - 0.7 + 0.7 + 0.6 + 0.6 + 0.6
     - 0.6 + 0.6 + 0.6 + 0.5 + 0.6
     - 0.6 + 0.5 + 0.5 + 0.5 + 0.5
   * - stability, noise, baseband
     - seconds
     - seconds
     - seconds
     - seconds

The clean-clone CI run of commit 041de36 (2026-12-20, 71 minutes, on the first
Cb split, with four to eight runs of another job on the cores for its first
twenty minutes) read wakeup 52.2, 47.3, 43.4 and 57.9, blocker 29.8, 26.2,
25.6 and 31.3 and conversion 15.0, 12.6, 11.8 and 15.2 minutes. The clean-clone
CI run of commit 3c03e93 (2026-12-20 22:34, 87 minutes), with the 80/40 pF Cb
split, shared the cores throughout with four runs of the thirty-sample supply
job: wakeup 65.7, 59.1, 57.7 and 72.4, blocker 39.1, 31.7, 34.1 and 40.7,
conversion 19.3, 17.2, 15.6 and 18.9 minutes at typ, slow_cold, slow_hot and
fast_hot. The same decks thus vary by a factor of up to 1.6 with the load on
the machine.

The wake-up bench is the floor of a sign-off run: it is one one-thread run of
3.25 us a corner and cannot be split, because its figures need the whole
history from power-down, with the LO released 52 refclk counts after the
synchroniser. In the run of d1916c6 the wake-up took 33 to 45 CPU-minutes a
corner, over the 25 aimed at, the blocker 17 to 23 and the supply's three
samples 16 to 25 together, and the sign-off run ended inside the 60 minutes
aimed at with the cores to itself; the runs that shared them did not.

Runs outside CI
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - command
     - what it runs
   * - ``make supply-mismatch``
     - The supply bench with thirty mismatch samples at slow_cold and at
       fast_hot. ``tools/supply_table.tcl`` writes every sample's figure to
       doc/supply_mismatch.rst.
   * - ``make crossed``
     - The stability, phases, noise and conversion benches at the crossings of
       ``signoff/crossed.toml`` and at the band edges.
       ``tools/crossed_table.tcl`` writes doc/crossed_corners.rst.
   * - ``make supply-split``
     - The supply bench with only lo_core on the rippled supply, at slow_cold
       and fast_hot.
   * - ``make reference BENCH=... CORNER=...``
     - A bench again with the reference integration, beside its last
       ``signoff sim``.
