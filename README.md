# Kislo

Kislo is a receive front-end macro for a GSM900 radio SoC on IHP SG13G2. It takes
one RF input (925 to 960 MHz) to differential I and Q baseband voltages and keeps
its conversion gain while a strong blocker sits 20 MHz away. The front end is a
current-mode conversion interface: an inductively degenerated cascode LNTA turns
the port voltage into a current, a 25% four-phase passive mixer commutates that
current into four baseband nodes, and an Rb-Cb pole at each node (2 MHz) shunts
the down-converted blocker to ground while the wanted channel flows on into an
Rf-Cf transimpedance amplifier (4 MHz). The macro runs from the 1.2 V rail that
it shares with logic (1.08 to 1.32 V, -40 to 85 C), has a power-down pin, and
wakes up under a sequencer that releases the bias, then the TIAs, then the LO.
The LNTA takes its gate bias from a cascoded replica of its input device, and
lo_core makes the four phases through identical paths from window clocks and
a divider of matched latches, so that supply ripple moves every phase alike.

```
           Cdc   Lg     +------+   Ld (choke)   Cac    +--------------------+  Rb   +-------+
  rf_in --||----m----+--| lnta |----o-----------||--+--| switch quad        |-bb0--/\/\-+--| tia I |==> bb_ip, bb_in
  (50 ohm)           |  +------+  (to vdd)          |  |  (lo_core)         |-bb180/\/\-+--|       |
                   bias    | Ls                     |  |                    |-bb90-/\/\-+--| tia Q |==> bb_qp, bb_qn
                           v                     RF node |  4 x 25% phases  |-bb270/\/\-+--|       |
                                                        +--^-----------------+  Cb: shunt at each node and across each pair
  lo2x_p/n ---------------------------------------> clock generator (lo_core)
  refclk, en --> sequencer --> bias_en, tia_en, lo_en, ready          iref --> bias --> every block
```

## Results

The figures come from the schematic. No whole run of this configuration has
finished yet, so each figure below names its run:

- CI: a clean-clone `.ci/run` of commit 393c51e, started 2026-12-20 08:06.
  Its wake-up, supply and core figures are those of this commit too (the
  decks are the same). Its blocker runs were stopped, and it was still running
  when these tables were written.
- sim: `signoff sim signoff/kislo.toml conversion blocker --corner
  typ,fast_hot` on this commit, 2026-12-20 08:54.
- small: `signoff sim signoff/kislo.toml stability noise baseband` at the four
  corners on this commit, 2026-12-20 09:40.
- pd: `signoff sim signoff/kislo.toml powerdown` on this commit, 2026-12-20.
- phases: `signoff sim signoff/kislo.toml phases startup` at the four corners,
  nominal, on this commit's lo_core, 2026-12-20.

A row with mismatch samples shows its worst sample. Rows that are not met, or
not built yet, stand in `signoff/pending`.

| row | limit | typ | slow_cold | slow_hot | fast_hot | unit | run |
|---|---|---|---|---|---|---|---|
| function_typ | at least 30 | 33.35 | | | | dB | CI |
| function | at least 30 | 33.35 | 33.04 | 32.79 | 33.30 | dB | CI |
| wakeup_settling | at most 5 | 1.108 | 1.299 | 1.312 | 0.926 | us | CI |
| wakeup_order | at least 0 | 0.950 | 0.759 | 0.746 | 1.132 | us | CI |
| compression_20dbm | at most 1 | 0.074 | not run | not run | not finished | dB | sim |
| supply_rejection | at most -35 | -47.42 | -49.58 | -52.01 | -49.21 (two of three samples) | dB | CI |
| conversion_gain | at least 30 | 34.33 | not run | not run | 33.90 | dB | sim |
| rejection_20mhz | at least 25 | 32.54 | not run | not run | 29.41 | dB | sim |
| active_power | at most 25 | 14.78 | | | | mW | sim |
| powerdown_current | at most 10 | 1.628 | 1.141 | 1.141 | 3.422 | uA | pd |
| tia_phase_margin | at least 45 | 98.07 | 98.84 | 98.84 | 97.39 | deg | small |
| cmfb_phase_margin | at least 45 | 86.57 | 88.25 | 88.25 | 84.80 | deg | small |
| phase_matching (core, schematic, 5 samples) | at most 10 | 14.56 | 21.31 | 24.67 | 12.68 | ps | CI |
| noise_figure (stretch) | at most 4 | 3.75 | 3.37 | 5.10 | 4.06 | dB | small |
| compression_17dbm (stretch) | at most 1 | not measured | not measured | not measured | not measured | dB | |

Other figures of the same runs:

| bench | figure | typ | slow_cold | slow_hot | fast_hot | run |
|---|---|---|---|---|---|---|
| wakeup | settle_rf_us | 2.070 | 2.079 | 2.078 | 2.099 | CI |
| wakeup | drain_peak_v | 1.247 | 1.306 | 1.250 | 1.323 | CI |
| wakeup | lo_release_us | 2.057 | | 2.058 | | CI |
| phases | width_spread_ps (no mismatch) | 0.20 | 0.52 | 0.42 | 0.14 | phases |
| phases | edge_error_ps (no mismatch) | 0.11 | 0.18 | 0.14 | 0.06 | phases |
| phases | overlap_ps, first_phase_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | phases |
| phases | power_mw (lo_core) | 4.84 | 3.62 | 3.58 | 6.24 | phases |
| conversion | gain_i_db, gain_q_db | 34.33, 34.52 | | | 33.96, 33.90 | sim |
| conversion | lnta_ma | 4.69 | | | 5.02 | sim |
| conversion | s11_db | -33.9 | | | -21.3 | sim |
| conversion | power_mw | 14.78 | | | 17.99 | sim |
| blocker | gain_db, drain_swing_mv | 34.48, 61.0 | | | | sim |
| baseband | rejection_db (own row baseband_rejection, at least 25) | 33.67 | 36.09 | 36.09 | 30.93 | small |
| powerdown | idd_logic_ua | 1.257 | 1.033 | 1.033 | 1.723 | pd |

## Ports

| port | direction | function |
|---|---|---|
| rf_in | input | RF port, 50 ohm, AC coupled inside |
| lo2x_p, lo2x_n | input | complementary rail-to-rail 2xLO, 1.85 to 1.92 GHz |
| refclk | input | 26 MHz reference clock for the sequencer |
| en | input | enable; low is power-down and resets the sequencer at once |
| iref | input | 20 uA reference current, sunk by the bias block |
| bb_ip, bb_in, bb_qp, bb_qn | output | differential I and Q baseband, common mode 0.6 V |
| ready | output | high once the LO is released |
| vdd, vss | supply | 1.2 V rail shared with logic |

`kislo_rx` is the macro without its sequencer, with bias_en, tia_en and lo_en as
ports. Most benches use it, with lo_en from a bench source released at 20 ns.

## Blocks

| block | view | file |
|---|---|---|
| bias | xschem leaf | xschem/bias.sch |
| lnta | xschem leaf | xschem/lnta.sch |
| lo_core (clock generator and switch quad) | xschem leaf, written by tools/lo_core_sch.py | xschem/lo_core.sch, xschem/lo_core.sym |
| bbfilter (Rb and Cb) | xschem leaf | xschem/bbfilter.sch |
| tia (two instances) | xschem leaf | xschem/tia.sch |
| coils (Lg, Ls, choke Ld at Q = 10) | SPICE | spice/coils.spice |
| lnta_input, kislo_rx | SPICE | spice/kislo_rx.spice |
| kislo | SPICE, with the sequencer as the kit's cells | spice/kislo.spice |
| sequencer | SystemVerilog, synthesised by Yosys into build/seq/kislo_seq.spice | rtl/kislo_seq.sv |

The sequencer synchronises en to refclk in two stages and counts refclk behind
the kit's clock gate, so only the synchroniser is clocked in power-down. It
asserts bias_en on leaving the synchroniser, tia_en 8 counts and lo_en with ready
52 counts later. `make netlists` synthesises it on the kit's typical Liberty
(tools/seq_synth.tcl) and writes it as a subcircuit over the kit's
transistor-level cells (tools/seq_spice.tcl), which fails on any pin that does
not match the cell's SPICE and Verilog order. In the macro its outputs reach
the analog blocks through kit buffer cells, and every bench simulates it as
transistors.

The TIA carries zero-volt and zero-amp probes at its two feedback pins and at
the CMFB amplifier's output. They are a short and an open in every run except
the stability bench, which breaks the loops there.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, beside ngspice, xschem, Yosys, Icarus Verilog and the SG13G2 kit
under `PDK_ROOT`. Its configurations are `signoff/kislo.toml` (kind models,
every row of the specification) and `signoff/core.toml` (kind analog, lo_core
alone, whose phase_matching row judges the schematic until the core is drawn).
Each includes an unchanged copy of its locked limits. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every check that failed stands in `signoff/pending` with its
reason.

| command | what it runs |
|---|---|
| `make` | the netlists, the sequencer netlist and the wake-up bench at the typical corner |
| `make check` | the project's own tests (`tclsh tests/all.tcl`), `signoff run` on each configuration in `signoff/`, and a check that the run's values.csv holds every row at every corner, condition and mismatch sample that the limits name |
| `make results` | the datasheet tables from the last `signoff run` |
| `make supply-split` | the supply bench with only lo_core on the rippled supply, at slow_cold and fast_hot |
| `make reference BENCH=... CORNER=...` | a bench again with gear and reltol = 1e-4, from the deck of the last `signoff sim` of it, beside that run's figures |

CI runs `.ci/run`, which installs the packages it uses, builds everything from
source, runs `make check` and prints `signoff/pending`.

## Simulation settings

Every chain bench simulates all five leaf cells as transistors, with junction
areas and estimated wire loads, and the sequencer as the kit's transistor-level
cells, at the four corners of the limits: typ (tt, 1.2 V, 27 C), slow_cold (ss,
1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C).
ngspice runs one thread a bench. Gear at the default tolerances is the
configuration's setting.

Gear with reltol = 1e-4 is the reference, and a faster setting stays only where
it reads the bench's gain, rejection and compression within 0.2 dB of it at typ
and fast_hot. `tools/reference.tcl` reruns a bench's deck from a `signoff sim`
folder with the reference integration, one run per loop value of the deck, and
prints both. The comparisons were made on the netlists of the first lo_core and
LNTA (commit 558c1d5 with the TIA probes), schematic, on 2026-12-20:

| deck | corner | setting | difference from the reference | ngspice analysis CPU, setting / reference |
|---|---|---|---|---|
| conversion | typ | gear, trtol = 20 | gain I -0.05, Q -0.17 dB, rejection +0.06 dB (reference from the first chain's run: 34.47, 34.60, 32.19 dB) | about 1570 s (three runs at the last one's 522 s) / not rerun |
| conversion | fast_hot | gear, trtol = 20 | gain I +0.19, Q +0.16 dB, rejection +0.21 dB | 2228 s / 8437 s |
| conversion | fast_hot | gear, trtol = 10 | gain I +0.05, Q +0.02 dB, rejection +0.04 dB | 2627 s / 8437 s |
| blocker | typ | gear, trtol = 20 | gain -0.36 dB, compression -0.33 dB (-20 dBm), -0.12 dB (-17 dBm) | about 2250 s (six runs at the last one's 375 s) / 11498 s |
| blocker | typ | trapezoidal, trtol = 20 | gain -0.11 dB, compression -0.44 dB, -0.06 dB | 1919 s / 11498 s |
| blocker | typ | gear, trtol = 10 | gain -0.12 dB, compression -0.06 dB, -0.11 dB | 3331 s / 11498 s |
| blocker | typ | gear, default tolerances | gain -0.02 dB, compression +0.02 dB, -0.03 dB | 3365 s / 11498 s |

The CPU times were taken with eight to twelve runs sharing the eight cores.
Only gear with trtol = 10 (conversion) and gear at the default tolerances
(blocker) meet the 0.2 dB acceptance, but with them a sign-off run did not fit
CI's 120 minutes: the blocker runs of the clean-clone run below took 17 minutes
each with eight runs on the cores. The decks therefore run gear with
trtol = 20, and the blocker deck runs the pairs without a blocker and at
-20 dBm only, so the -17 dBm stretch row is not measured. Both stay open: the
conversion figures are within 0.19 dB of the reference except the rejection
at fast_hot (0.21 dB high), and the -20 dBm compression reads 0.33 dB low at
typ. The other decks were not compared with the reference: the supply deck
keeps gear at the default tolerances, the wake-up and power-down decks run the
trapezoidal rule with trtol = 20 (the wake-up with KLU), and the phases and
start-up decks run the reference itself.

Time of each bench at each corner, in minutes of ngspice's elapsed time of each
one-thread run, from the runs named in the results (supply: one entry a
mismatch sample). `make results` prints the same table for the last
`signoff run` (tools/bench_times.tcl).

| bench | typ | slow_cold | slow_hot | fast_hot | run |
|---|---|---|---|---|---|
| wakeup | 72.6 | 63.4 | 58.7 | 88.3 | CI |
| supply | 23.0 + 22.7 + 23.3 | 18.0 + 18.3 + 19.1 | 15.8 + 17.9 + 16.4 | 23.8 + not finished + not finished | CI |
| conversion | 39.8 | not run | not run | 42.4 | sim |
| blocker | 59.0 | not run | not run | not finished | sim |
| phases (core, a sample) | 0.7 | 0.7 | 0.7 | 0.7 | CI |
| stability, noise, baseband | seconds | seconds | seconds | seconds | small |

The CI run had eight runs on the eight cores until 08:54, and twelve to fourteen
after it, when the sim runs started beside it, so its later figures are up to
1.5 times the CPU time. The wake-up bench alone takes about 60 CPU-minutes a
corner, and a whole sign-off run of this configuration takes about 100 to
110 minutes on eight cores, against the 60 aimed at.

## Measurements

The benches are plain ngspice decks in `benches/`, which take their supply,
2xLO drive, reference current, enables, reference clock and output loads from
shared includes there. Each writes its waveforms, and a Tcl script in
`benches/post/` turns them into figures with the procedures of
`tcl/measure.tcl` and `tcl/edges.tcl`. Gains are referred to half the source
EMF, which is the port voltage of a matched port.

| bench | what it reads |
|---|---|
| conversion | the tone at 0, 180 and 90 degrees over 0.4 to 0.5 us; the reversed pair gives the offset, each channel its own gain, and the lower is printed; the run fails when the port reflects more than -10 dB or the runs' first phase-0 edges differ; also power and the LNTA current |
| blocker | one pair for each level (none and -20 dBm) on the same timeline from t = 0, read from 0.50 to 0.60 us, where a two-pole response at 2 and 4 MHz is within 0.05 dB of its final value; the run fails when the blocker at the LNTA drain is under 5 mV or under ten times its absence |
| supply | the 10 MHz tone at the outputs against the tone at the pin, three mismatch samples a corner |
| powerdown | idd of the macro and of each block and of the logic on supplies of their own, averaged over whole refclk periods that start low |
| wakeup | the last exit from a 1% band of vcmo, the LNTA gate and the TIA common mode at inputs and outputs through 50 ns running means (the RF node printed apart), and the 1 MHz tone as the difference of two windows half a period apart |
| stability | kislo_rx with the phases held, each TIA's differential loop broken at both feedback pins in antiphase and its common-mode loop at the CMFB output, by a voltage and a current injection |
| noise | an estimate from .noise of the chain's own LNTA input network into 110 ohm and the TIA's input noise, with the 50 ohm source at 290 K at every corner; ngspice has no periodic noise analysis |
| baseband | an .ac of the poles and TIAs driven as by the mixer, 20 MHz against 1 MHz |
| phases, startup | lo_core alone with its chain loads: high times at half supply, edge spacing, conduction and overlap at the switch threshold, power, the response to a supply step, and the first phase after the hold for eight release points over one 2xLO period |

## Status

The chain works at every corner on the schematic, and the rows that are not met
or not built stand in `signoff/pending`. Open points beside them:

- Phase matching with mismatch: the four phases' high times agree within
  0.14 to 0.52 ps without mismatch, but five mismatch samples a corner spread
  them by up to 24.7 ps against 10 ps (pending).
- CI time and bench cost: the wake-up, blocker, conversion and supply benches
  each take more than 25 CPU-minutes a corner, and a whole CI run takes more
  than 60 minutes (times above). The sequencer as transistors is about 70% of
  the wake-up bench's work at each time point.
- Integration: the conversion and blocker decks run gear with trtol = 20,
  which reads the rejection 0.21 dB high at fast_hot and the compression
  0.33 dB low at typ against the reference, because the accurate settings do
  not fit CI's time. The wake-up and supply decks were not compared with the
  reference.
- The blocker bench runs no -17 dBm pair, so the compression_17dbm stretch row
  is not measured.
- The noise estimate, a stretch row, misses its 4 dB at slow_hot.
- lo_core takes 6.2 mW at fast_hot (4.8 mW at typ), and its conduction time at
  slow_cold is about 158 ps of a 265 ps quarter period.
- The bias block's LNTA output moves by -3.6 to +9.4% over the corners, from
  the drain voltages of its mirrors, which is now the largest error in the LNTA
  current.

## Documents

- doc/design_review.rst: the review of the plan and what covers each case
- doc/failures.rst: design failures met on the way, with cause and fix
