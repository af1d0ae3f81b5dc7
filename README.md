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

{RESULTS}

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

{SETTINGS}

{MEASUREMENTS}

{STATUS}

## Documents

- doc/design_review.rst: the review of the plan and what covers each case
- doc/failures.rst: design failures met on the way, with cause and fix
