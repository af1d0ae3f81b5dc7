Design review
=============

The plan of the receive front end was reviewed twice before design work, by
reading and hand calculation, with the requirements and the plan as the only
inputs. After the first chain landed, its netlists were read and parts of it
simulated again, and the changed plan was reviewed once more (cases 12 to 24).
Cases 25 to 29 come from the crossed corners, the thirty-sample supply run,
the leaf schematics and a clean-clone CI run. Each case below was shown on a
concrete operating point.
The table keeps the case, its severity, the fix that the design carries, and
the test or run that covers it now. Figures quoted under "covered by" come
from the runs named in the README and in the pages of doc/ that they cite.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - Power-down at fast_hot (ff, 1.32 V, 85 C). A leakage budget taken from
       the room-temperature off-current (1 nA/um) misses by 20 to 30 times at
       85 C, so 1 mm of minimum-length off width leaks 25 to 40 uA.
     - Leakage budgeted from the kit models at 85 C. Minimum-length off width
       across the rail kept small, the wide driver and TIA output stages
       have a series off device.
     - Row powerdown_current at every corner at 85 C. The powerdown bench
       prints idd of the macro and of each block in the same state.
   * - 2
     - high
     - Power-down with refclk running. The sequencer's flops keep clocking, and
       d_cosim draws no supply current, so a bench on d_cosim passes while the
       logic's share is not counted.
     - The counter sits behind the kit's clock gate, so only the two
       synchroniser flops see refclk in power-down.
     - The logic's current stays open in signoff/pending until the routed
       sequencer is simulated as transistors in the powerdown bench.
   * - 3
     - high
     - Wake-up. The RF node held only through 100 kohm against Cac is 40 to
       90 mV short at LO release, and the LO start steps the TIA input common
       mode by 2 to 7%.
     - lo_core holds all four phases high from bias_en until lo_en, which
       precharges Cac and the RF node through the baseband nodes.
     - Rows wakeup_settling and wakeup_order. The wakeup bench measures
       vcmo, the LNTA gate bias, every TIA common mode (inputs and outputs)
       and the RF node, and takes the last exit from the 1% band over the
       whole run, the LO release included.
   * - 4
     - high
     - A 3.4 pF tank at the LNTA drain shorts the mixer's LO harmonics through
       Cac. The current factor falls from 0.36 to 0.21, the gain to 30.0 dB at
       fast_hot and the rejection to 25.2 dB.
     - Ld is a 40 nH choke with no added tank capacitance. Cac has its bottom
       plate on the drain side.
     - Rows conversion_gain and rejection_20mhz at every corner.
   * - 5
     - high
     - -20 dBm blocker at slow_cold with the TIA input at 0.3 V. The switch
       overdrive of 0.1 V saturates at 2.4 mA against a 3 mA blocker peak,
       and the LNTA is class AB at -17 dBm.
     - Input common mode at vcmo/3 (Rsh = Rf/2). Switches sized for at most
       10 ohm at slow_cold. LNTA biased at 1.3 times the -17 dBm peak current.
     - Row compression_20dbm at every corner, stretch row compression_17dbm.
   * - 6
     - high
     - Simulation cost. The plan counted 7.5 us of chain a corner where its
       bench table held 14.4 us, and one wake-up run exceeded the default
       30-minute limit.
     - Bench lengths fixed after timing the first chain netlist with both
       integration methods. Every chain bench sets ``minutes``.
     - The timing runs and the time of each bench at each corner in
       doc/simulation.rst, and the integration entries of doc/failures.rst.
   * - 7
     - medium
     - Benches on kislo_rx with lo_en tied high. The divider's start state
       comes from the operating point and can differ between the runs of a
       pair, so the offset cancellation fails. An LO-aligned read of one
       channel can be up to 21 dB low.
     - lo_en is a bench source released at a fixed time. Gains come from run
       sets with the tone turned, and every run records its first phase-0
       edge.
     - The conversion and blocker post-processing stop when the first phase-0
       edges of a set differ by more than 20 ps (test conversion-1.4).
   * - 8
     - medium
     - Wake-up with the -20 dBm blocker present. The LNTA drives an open mixer
       until the LO starts, and its drain reaches 2.1 V at fast_hot.
     - The phases held high give the drain a low-impedance load from
       bias_en on.
     - The wakeup bench runs with the blocker on from t = 0 and prints the
       drain peak (drain_peak_v).
   * - 9
     - medium
     - Cb drawn only across each pair. The single-ended RF current returns
       through the shunt part alone, so with 2 pF of shunt the drain sees
       52 ohm at the blocker and swings 153 mV.
     - A shunt MIM at each baseband node and the rest of Cb across each pair:
       40 pF shunt and 60 pF across at first, 80 pF shunt and 40 pF across
       since case 29, 160 pF per node for a differential signal in both.
     - The blocker bench prints drain_swing_mv. The planted fault Cb units
       must fail the project's own row baseband_rejection (an .ac of the
       poles and TIAs), which reads 14 to 17 dB with the fault against 31 to
       36 dB without it on the first split, and 14.4 to 19.2 dB with it
       against 30.9 to 36.1 dB without it on the 80/40 pF split (clean-clone
       CI of commit 3c03e93).
   * - 10
     - high
     - No bench measured the 50 ohm match, and the gain's input voltage was
       not defined. A port mismatched to 20 ohm raises a gain referred to
       half the source EMF by 3.1 dB and one referred to v(rf_in) by 8 dB.
     - Every gain is referred to half the source EMF. The conversion bench
       computes the reflection at rf_in at the LO frequency from the port
       voltage and current.
     - The conversion run fails when s11_db is above -10 dB (test
       conversion-1.3). The figure s11_db is printed at every corner.
   * - 11
     - high
     - The length of the I/Q vector of one run pair hides a channel below
       30 dB. With I at 34.7 dB, Q at 29.5 dB and the tone near the I axis,
       the vector reads 34.7 dB.
     - The conversion bench runs the tone at 0, 180 and 90 degrees and gives
       each channel its own gain. The wakeup bench fits the 1 MHz tone in
       each channel. Both print the lower channel as gain_db.
     - Tests conversion-1.2 and channel_gain-1.2. The figures gain_i_db and
       gain_q_db are printed beside gain_db.
   * - 12
     - high
     - Supply ripple on lo_core. With no mismatch the chain read -39.2 dB on I
       at slow_cold, and -33.5 dB in one of three mismatch samples, against
       -56.4 dB with lo_core alone on a clean supply. The phases' paths differ,
       so vdd ripple moves their edges differently and leaves a differential
       output.
     - Matched phases (case 13). The supply figure must keep 10 dB of margin
       at every corner before mismatch.
     - Row supply_rejection (three samples a corner). The split-supply
       comparison ``make supply-split`` and the supply response printed by
       the phases bench.
   * - 13
     - high
     - Phase paths not identical. The phase gates took a divider node directly
       on one side and through an inverter on the other. High times spread by
       5.0 ps at typ and 7.1 ps at slow_cold, rising edges fell 258 to 272 ps
       apart, and phases 0 and 270 were high together for about 150 ps when
       the hold released at slow_cold.
     - True and complement divider outputs from matched latches, four
       identical phase gates and drivers, and a designed skew that keeps
       adjacent phases from conducting together. lo_en is taken into the 2xLO
       domain so that phase 0 always comes first.
     - The phases bench at the four corners (width spread, edge error,
       overlap at the switch threshold, start-up over one 2xLO period), and
       row phase_matching of signoff/core.toml on the schematic.
   * - 14
     - high
     - Figures that follow the integration. The trapezoidal rule at
       trtol = 20 read the typical gain at 35.79 dB on I and 33.97 dB on Q,
       where gear with reltol = 1e-4 read 34.47 and 34.60 dB.
     - Gear with reltol = 1e-4 is the reference. A faster setting stays only
       where it reads the bench's figures within 0.2 dB of the reference at
       typ and fast_hot.
     - ``tools/reference.tcl`` (``make reference``), with the comparisons
       recorded in doc/simulation.rst. On the present netlists the conversion
       deck's gear with trtol = 20 reads within 0.18 dB of the reference at
       typ and fast_hot. The blocker deck was compared only on the first
       netlists (0.33 dB low on the compression at typ), and the wake-up,
       supply and power-down decks not at all. Open for those.
   * - 15
     - medium
     - Compression read before the baseband poles settled. The -20 dBm window
       sat 200 to 300 ns after a 10 ns blocker step, and a synthetic two-pole
       signal with a true compression of 1.00 dB read 0.82 dB.
     - Each blocker level runs its own pair on the same timeline from t = 0,
       read from 0.50 to 0.60 us, where a two-pole response at 2 and 4 MHz
       is within 0.05 dB of its final value. For CI's time only the pairs
       without a blocker and at -20 dBm run.
     - Post-processing test blocker-1.5. The compression rows are judged as
       printed by signoff, with no exception for a negative figure. The
       expansion that the first settled runs still read was an integration
       error (doc/failures.rst).
   * - 16
     - medium
     - The noise figure referred the 50 ohm source to the corner temperature,
       which adds T/290 - 1 to F (fast_hot read 4.31 dB for about 3.91 dB).
     - The source resistor is noiseless in the deck, and the post-processing
       adds 4kT0R at 290 K.
     - Tests in tests/noise.test. Stretch row noise_figure.
   * - 17
     - high
     - Stability bench on stand-ins. lo_core was four 10 ohm resistors, Cac,
       the choke and the bias currents were ideal, and the differential
       return ratio came from closed-loop impedances. Injection in one half
       of a differential loop reads T/(2+T), so a 30 degree margin reads
       about 65 degrees.
     - kislo_rx itself with lo_en low, the real bias, coils and kit parts.
       The TIA carries zero-volt and zero-amp probes at its feedback pins and
       at the CMFB amplifier's output. The differential loop is broken at both
       feedback pins in antiphase, the common-mode loop at the CMFB output,
       each by a voltage and a current injection (Middlebrook).
     - Rows tia_phase_margin and cmfb_phase_margin. Tests double_injection-1.1
       to 1.4 on a loop of known return ratio, and stability-1.1.
   * - 18
     - medium
     - LNTA current from 3.98 to 5.50 mA over the corners. The replica diode
       did not sit at the input device's drain voltage, and at 2.1 um its
       threshold mismatch moved the current by about 7% per sigma.
     - Replica of three 4.1 um fingers under a cascode that shares the main
       cascode's gate, both gates one PMOS Vgs above the replica gate, fed
       300 uA from the bias block.
     - The conversion bench prints lnta_ma at every corner.
   * - 19
     - high
     - Wake-up bench cost. Any XSPICE instance makes ngspice take about 4.7
       times the time points, so the wake-up bench took 48 to 63 minutes a
       corner, and the sequencer as transistors at 4 to 7 CPU-minutes a
       microsecond would still take 31 to 57 CPU-minutes for 4.3 us.
     - The sequencer is simulated as the kit's transistor-level cells. The
       wake-up bench ends near 3.3 us, and the locked rows start it first.
     - The CPU time of each bench at each corner in doc/simulation.rst.
   * - 20
     - medium
     - Power-down with the logic as transistors. The synchroniser flops and
       the clock gate see refclk (about 0.6 uA each at fast_hot), and a clock
       gate whose latch starts mid-rail would draw more.
     - No change to the design. The power-down bench averages whole refclk
       periods of a transient with refclk starting low, and prints the
       logic's own current.
     - Row powerdown_current, with idd_logic_ua printed.
   * - 21
     - medium
     - The RF node in the settling figure. Its running level differs from the
       held level by the switches' charge injection (about 2 mV, 1% of
       0.2 V), so it leaves the band at every LO start. The first chain
       missed wakeup_order by 8 to 38 ns for this reason alone.
     - The settling figure and the LO margin cover vcmo, the LNTA gate bias
       and the TIA common mode at the TIA inputs and outputs. The RF node's
       settling is printed as settle_rf_us.
     - Rows wakeup_settling and wakeup_order, and the wake-up
       post-processing tests.
   * - 22
     - medium
     - A conduction floor of 22% at slow_cold needs 20 to 80% gate edges
       under 27 ps on 0.4 pF, about 7 mW of drivers, and identical edges that
       cross at half supply overlap by 2 to 3 ps at fast_hot.
     - No conduction floor. Each phase's conduction time is printed, and
       overlap is judged at the switch threshold.
     - The phases bench.
   * - 23
     - medium
     - Tests that could not fail. Every conversion case had Q as the worse
       channel, nan and inf passed the waveform reader, the blocker presence
       check passed a 6e-17 V reading, and the loop-gain formulas had no test.
     - Cases with I worse than Q for gain and rejection, finite samples only,
       an absolute 5 mV floor for the blocker at the drain, known-answer
       tests for the double injection.
     - Tests conversion-1.6 and 1.7, read_waveforms-1.7 and 1.8,
       blocker-1.3 and 1.4, blocker_present-1.1 to 1.3,
       double_injection-1.1 to 1.4.
   * - 24
     - medium
     - A configuration of kind models does not check that each row was run at
       every corner, condition and mismatch sample that it names.
     - ``tools/values_check.tcl`` reads the run's values.csv after every
       ``signoff run`` in ``make check``.
     - Tests values-1.1 to 1.6.
   * - 25
     - medium
     - Corners that the locked set does not cross: process against supply
       and temperature (ff at 1.08 V, ss at -40 C with typical passives),
       transistors against passives (ss with bcs at 85 C, ff with wcs at
       -40 C) and the band edges (LO at 925.2 and 959.8 MHz). A block could
       stop working there unseen.
     - No change to the design. ``signoff/crossed.toml`` holds the crossings
       as corners of their own, and ``make crossed`` runs the phases,
       stability, noise and conversion benches there once, outside CI.
     - doc/crossed_corners.rst, run on the Cb of case 29: every binding
       value met (gain 33.20 dB and rejection 28.62 dB worst, both at
       fast_hot with the LO at 959.8 MHz; phase spread 0.44 ps worst; phase
       margins 88.4 deg worst). The noise estimate misses its stretch 4 dB
       at the four hot places. The first run, on the Cb of case 9, read
       33.28 dB, 28.90 dB, 0.47 ps and 86.3 deg.
   * - 26
     - high
     - Supply rejection in the tail of mismatch. Three samples a corner in CI
       cannot show a draw that misses, and one of three samples of the first
       chain read -33.5 dB against -35 dB.
     - Matched phases (cases 12 and 13). Thirty samples at slow_cold and at
       fast_hot, outside CI.
     - ``make supply-mismatch`` and doc/supply_mismatch.rst: every one of the
       sixty samples met, worst -46.5 dB at slow_cold and -42.9 dB at
       fast_hot on the 80/40 pF Cb split (commit c47aff7); -45.3 and
       -40.9 dB on the first split.
   * - 27
     - medium
     - Leaf schematics that could not be read. Every terminal of every device
       carried a net label and no wires, so a reviewer could not follow the
       bias, LNTA, baseband filter or TIA, and the datasheet could not show
       them.
     - Each leaf is drawn by a generator in ``tools/`` with wired stacks,
       mirrors and feedback paths, a symbol, and the reason for each size
       beside its device.
     - The netlists before and after the redraw, compared as sorted device
       lines with the subcircuit's pin order: equal for all four cells.
   * - 28
     - low
     - lo_core's power with its chain loads is 6.1 to 6.4 mW at the fast
       places (fast_hot, ff with wcs passives at -40 C, the band edges at
       fast_hot) against the 5 mW aimed at, 4.8 mW at typ.
     - None yet. The drivers are sized for edge matching and conduction time
       at slow_cold.
     - The phases bench's power_mw, at the locked corners and in the crossed
       runs.
   * - 29
     - high
     - Wake-up order at fast_hot. After the LO release the Q TIA input common
       mode moves by about 1% (2 mV of 205 mV) and leaves the 1% band 34 ns
       after the release, so wakeup_order reads -0.034 us. Earlier runs of
       the same circuit, with its netlist lines in another order, read
       +1.13 us, so the figure sits at the band edge. The step is the
       switches' channel charge: the hold keeps all four switches on, the
       running mixer has about one on at a time, so the release returns about
       three switches' channel charge to the baseband nodes (most at
       fast_hot, where the gate drive is highest), and the common mode dips by
       that charge over the shunt capacitance before Rb and the TIA input
       resistors restore it.
     - Cb split as 80 pF shunt and 40 pF across each pair in place of 40 and
       60 pF: the same 160 pF per node for a differential signal, the Rb-Cb
       pole where it was, twice the common-mode capacitance, for 12 more 5 pF
       units a pair. A deck of kislo_rx alone, held from its operating point
       and released at 50 ns with the -20 dBm blocker, run once at fast_hot
       outside the project's benches, read the worst 50 ns running dip of the
       TIA input common mode as -0.77% with 40/60 pF, -0.66% with 60/50 pF
       and -0.51% with 80/40 pF. The conversion bench at fast_hot read 33.91
       dB and 29.36 dB rejection after the change (33.88 and 29.38 before).
     - Row wakeup_order: +1.13 us at fast_hot in the wake-up bench's
       `signoff sim` on commit c47aff7 (2026-12-20), its worst common-mode
       excursion after the release 0.76%, an I/Q antiphase wander (case 30).
   * - 30
     - medium
     - The wake-up deck's trapezoidal rule (trtol = 20, KLU) moves the I and Q
       TIA input common modes in antiphase by up to 0.58% after the LO
       release, where gear at trtol = 20 holds them within 0.05%, on a deck
       of kislo_rx alone at fast_hot (doc/simulation.rst, Integration). In the
       wake-up bench at fast_hot the largest excursion after the release is
       an antiphase wander of the same kind (0.76%).
     - None yet. Gear would take the wake-up at fast_hot to about 100
       minutes, past what CI's time leaves; the settling figures carry the
       wander on their pessimistic side.
     - Row wakeup_order; the LO-start decks were run once outside the
       project's benches.
   * - 31
     - medium
     - en high while vdd ramps: with no power-on reset, the state lo_en set,
       tia_en clear holds (Icarus, 10 us), ready high, TIAs off.
     - Port table: hold en low until vdd is up.
     - None yet; sequencer_reset is pending.
