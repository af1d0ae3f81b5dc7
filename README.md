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

The figures come from the schematic, with no mismatch unless a row names
samples. They are from a clean-clone `.ci/run` of commit 3c03e93, started
2026-12-20 22:34 and 87 minutes long with four runs of another job on the
cores throughout, whose circuits and benches are this commit's (CI), and from
the `signoff sim` run of `make supply-mismatch` on commit c47aff7 (the same
circuit), thirty samples at slow_cold and fast_hot, ended 2026-12-21 00:12
(mismatch, doc/supply_mismatch.rst). A row with mismatch samples shows its
worst sample. Rows that are not met, or not built yet, stand in
`signoff/pending`. The crossed corners and the band edges are in
doc/crossed_corners.rst.

| row | limit | typ | slow_cold | slow_hot | fast_hot | unit | run |
|---|---|---|---|---|---|---|---|
| function_typ | at least 30 | 33.13 | | | | dB | CI |
| function | at least 30 | 33.13 | 33.76 | 32.65 | 32.64 | dB | CI |
| wakeup_settling | at most 5 | 1.108 | 1.298 | 1.312 | 0.926 | us | CI |
| wakeup_order | at least 0 | 0.950 | 0.759 | 0.746 | 1.132 | us | CI |
| compression_20dbm | at most 1 | 0.027 | 0.010 | 0.070 | 0.272 | dB | CI |
| supply_rejection (3 samples) | at most -35 | -50.42 | -48.99 | -49.73 | -45.17 | dB | CI |
| supply_rejection (30 samples) | at most -35 | | -46.54 | | -42.88 | dB | mismatch |
| conversion_gain | at least 30 | 34.31 | 35.36 | 34.47 | 33.91 | dB | CI |
| rejection_20mhz | at least 25 | 32.74 | 35.44 | 35.20 | 29.36 | dB | CI |
| active_power | at most 25 | 14.78 | | | | mW | CI |
| powerdown_current | at most 10 | 1.628 | 1.140 | 1.140 | 3.422 | uA | CI |
| tia_phase_margin | at least 45 | 98.07 | 98.84 | 98.84 | 97.39 | deg | CI |
| cmfb_phase_margin | at least 45 | 88.38 | 90.27 | 90.27 | 86.50 | deg | CI |
| phase_matching (core, schematic, 5 samples) | at most 10 | 14.58 | 21.32 | 24.69 | 12.69 | ps | CI |
| noise_figure (stretch) | at most 4 | 3.75 | 3.37 | 5.10 | 4.06 | dB | CI |
| compression_17dbm (stretch) | at most 1 | not measured | not measured | not measured | not measured | dB | |

Other figures of the same run:

| bench | figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| wakeup | gain_i_db, gain_q_db | 33.46, 33.13 | 33.86, 33.76 | 32.79, 32.65 | 32.64, 32.94 |
| wakeup | settle_cm_in_q_us | 0.851 | 0.972 | 0.954 | 0.738 |
| wakeup | settle_rf_us | 2.077 | 2.080 | 2.077 | 2.066 |
| wakeup | lo_release_us | 2.057 | 2.058 | 2.058 | 2.057 |
| wakeup | drain_peak_v | 1.254 | 1.319 | 1.242 | 1.322 |
| conversion | gain_i_db, gain_q_db | 34.31, 34.49 | 35.39, 35.36 | 34.49, 34.47 | 33.91, 33.92 |
| conversion | lnta_ma | 4.69 | 4.31 | 4.39 | 5.02 |
| conversion | s11_db | -33.7 | -18.9 | -17.0 | -21.3 |
| conversion | power_mw | 14.78 | 11.85 | 12.00 | 17.99 |
| blocker | gain_db, drain_swing_mv | 34.48, 60.0 | 35.47, 128.7 | 34.57, 114.7 | 33.99, 54.0 |
| powerdown | idd_logic_ua | 1.257 | 1.033 | 1.033 | 1.722 |
| baseband | transimpedance_kohm | 3.30 | 3.43 | 3.40 | 3.10 |

The phases bench at the four corners with no mismatch (`signoff sim
signoff/kislo.toml phases`, 2026-12-20, same lo_core, with the first Cb split in
its loads) reads a width spread of
0.14 to 0.52 ps, an edge error under 0.18 ps, no overlap, and 4.84 mW for
lo_core at typ (6.24 mW at fast_hot).

## Ports

| port | direction | function |
|---|---|---|
| rf_in | input | RF port, 50 ohm, AC coupled inside |
| lo2x_p, lo2x_n | input | complementary rail-to-rail 2xLO, 1.85 to 1.92 GHz |
| refclk | input | 26 MHz reference clock for the sequencer |
| en | input | enable; low is power-down and resets the sequencer at once. Hold en low until vdd is up, because the sequencer has no power-on reset |
| iref | input | 20 uA reference current, sunk by the bias block |
| bb_ip, bb_in, bb_qp, bb_qn | output | differential I and Q baseband, common mode 0.6 V |
| ready | output | high once the LO is released |
| vdd, vss | supply | 1.2 V rail shared with logic |

`kislo_rx` is the macro without its sequencer, with bias_en, tia_en and lo_en as
ports. Most benches use it, with lo_en from a bench source released at 20 ns.

## Blocks

The leaf schematics are written by their generators in `tools/` (with the
drawing helpers of `tools/sheet.py`), which hold each device's size and the
reason for it; `python3 tools/NAME_sch.py` redraws a sheet.

| block | view | file |
|---|---|---|
| bias | xschem leaf, drawn by tools/bias_sch.py | xschem/bias.sch, xschem/bias.sym |
| lnta | xschem leaf, drawn by tools/lnta_sch.py | xschem/lnta.sch, xschem/lnta.sym |
| lo_core (clock generator and switch quad) | xschem leaf, drawn by tools/lo_core_sch.py | xschem/lo_core.sch, xschem/lo_core.sym |
| bbfilter (Rb and Cb) | xschem leaf, drawn by tools/bbfilter_sch.py | xschem/bbfilter.sch, xschem/bbfilter.sym |
| tia (two instances) | xschem leaf, drawn by tools/tia_sch.py | xschem/tia.sch, xschem/tia.sym |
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
| `make supply-mismatch` | the supply bench with thirty mismatch samples at slow_cold and fast_hot, written to doc/supply_mismatch.rst |
| `make crossed` | each block's shortest bench at the crossed corners and band edges of `signoff/crossed.toml`, written to doc/crossed_corners.rst |
| `make supply-split` | the supply bench with only lo_core on the rippled supply, at slow_cold and fast_hot |
| `make reference BENCH=... CORNER=...` | a bench again with gear and reltol = 1e-4, from the deck of the last `signoff sim` of it, beside that run's figures |

CI runs `.ci/run`, which installs the packages it uses, builds everything from
source, runs `make check` and prints `signoff/pending`.

Benches, integration settings and bench times are described in
doc/simulation.rst.

## Status

The chain works at every corner on the schematic. Open points beside
`signoff/pending`:

- Phase matching with mismatch: the four phases' high times agree within
  0.12 to 0.52 ps without mismatch at every corner and crossing, but five
  mismatch samples a corner spread them by up to 24.7 ps against 10 ps
  (pending).
- Wake-up order: the LO release dips the TIA input common mode by the
  switches' channel charge. Cb is split as 80 pF shunt and 40 pF across each
  pair, which cut the dip by a third (doc/failures.rst). The largest excursion
  after the release left in the wake-up bench at fast_hot is an I/Q antiphase
  wander of the kind that the wake-up deck's trapezoidal integration shows
  and gear does not (doc/simulation.rst).
- CI time: the clean-clone run of d1916c6 took 57 minutes on eight cores
  with no other job on them, but the wake-up (33 to 45 minutes a corner) is
  still over 25 CPU-minutes a corner; the same decks took up to 1.6 times as
  long in runs that shared the cores (doc/simulation.rst).
- The blocker deck's integration was compared with the reference only on the
  first netlists, where it read the compression 0.33 dB low at typ, and the
  blocker runs no -17 dBm pair, so the compression_17dbm stretch row is not
  measured.
- The noise estimate, a stretch row, misses its 4 dB at slow_hot and at the
  hot crossings.
- lo_core takes 6.2 mW at fast_hot (4.8 mW at typ), above the 5 mW aimed at.
- The bias block's LNTA output moves by -3.6 to +9.4% over the corners, from
  the drain voltages of its mirrors.

## Documents

- doc/simulation.rst: benches, integration settings and their comparison with
  the reference, bench times
- doc/supply_mismatch.rst: every mismatch sample of the supply rejection at
  slow_cold and fast_hot
- doc/crossed_corners.rst: the crossed corners and band edges
- doc/design_review.rst: the review of the plan and what covers each case
- doc/failures.rst: design failures met on the way, with cause and fix
