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

Every figure below is from the schematic (no block is drawn yet), simulated by
`signoff run signoff/kislo.toml` at the four corners, and the table is printed
by `make results` (tools/results.tcl) from that run's values. A row with
mismatch samples shows its worst sample. The wake-up rows come from
`signoff sim signoff/kislo.toml wakeup`, run with the same netlists and
configuration. Rows that are not met, or not built yet, stand in
`signoff/pending` with their reason.

RESULTS_TABLE

Figures that no row holds, from the same runs:

EXTRA_TABLE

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
| lo_core (clock generator and switch quad) | xschem leaf | xschem/lo_core.sch |
| bbfilter (Rb and Cb) | xschem leaf | xschem/bbfilter.sch |
| tia (two instances) | xschem leaf | xschem/tia.sch |
| coils (Lg, Ls, choke Ld at Q = 10) | SPICE | spice/coils.spice |
| kislo_rx | SPICE | spice/kislo_rx.spice |
| kislo | SPICE with the sequencer in d_cosim | spice/kislo.spice |
| sequencer | SystemVerilog | rtl/kislo_seq.sv |

The sequencer synchronises en to refclk in two stages and counts refclk behind
the kit's clock gate, so only the synchroniser is clocked in power-down. It
asserts bias_en on leaving the synchroniser, tia_en 8 counts and lo_en with ready
52 counts later. In the macro its outputs reach the analog blocks through kit
buffer cells.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, beside ngspice, xschem, Icarus Verilog and the SG13G2 kit under
`PDK_ROOT`. Its configuration is `signoff/kislo.toml`, which includes an
unchanged copy of the locked limits. The last line of `signoff run` is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
check that failed stands in `signoff/pending` with its reason.

Two commands cover the work:

| command | what it runs |
|---|---|
| `make` | the netlists, the sequencer image, the wake-up bench at the typical corner, and its figures |
| `make check` | the project's own tests (`tclsh tests/all.tcl`), then `signoff run` on each configuration in `signoff/` |

CI runs `.ci/run`, which installs the packages it uses, builds everything from
source, runs `make check` and prints `signoff/pending`.

## Simulation settings

Every chain bench simulates all five leaf cells as transistors, with junction
areas and estimated wire loads, at the four corners of the limits: typ (tt,
1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot (ss, 1.08 V, 85 C) and
fast_hot (ff, 1.32 V, 85 C). ngspice runs one thread a bench.

The first chain netlist was timed for 1 us at typ with the LO running, with
five other single-thread runs sharing the eight cores:

| integration | CPU time for 1 us | accepted time points |
|---|---|---|
| trapezoidal, default tolerances | 636 s | 52 267 |
| gear, reltol = 1e-4 | 2317 s | 211 221 |

The trapezoidal rule leaves millivolts of offset wander at the baseband
outputs (doc/failures.rst), so gear at the default tolerances is the
configuration's setting, and the supply bench runs with it. The other chain
decks set their own integration to stay within CI's time:

| deck | integration | what it costs the figures |
|---|---|---|
| supply | gear, default tolerances | none measured (nominal typ within 2 dB of gear with reltol = 1e-4) |
| blocker | gear, trtol = 20 | a few tenths of a millivolt of wander on a 108 mV pair difference |
| conversion | trapezoidal, trtol = 20 | gain and rejection 0.5 dB low at typ against gear with reltol = 1e-4 (34.47 and 34.60 dB on I and Q, 32.19 dB rejection) |
| wake-up | trapezoidal, trtol = 20, reltol = 3e-3 | not measured against gear; the settling band is 1% |
| power-down | trapezoidal, trtol = 20 | none expected for averaged currents |

The wake-up and power-down benches carry the sequencer in d_cosim. With its
bridges present ngspice steps by about 9 ps whatever trtol is, 4.7 times the
points of the chain alone, which makes the wake-up bench the longest.

BENCH_TABLE

## Measurements

The benches are plain ngspice decks in `benches/`. Each writes its waveforms,
and a Tcl script in `benches/post/` turns them into figures with the procedures
of `tcl/measure.tcl`. Gains are referred to half the source EMF, which is the
port voltage of a matched port. The conversion bench runs the tone at 0, 180 and
90 degrees, takes the offset from the reversed pair and gives each channel its
own gain, and prints the lower one. It fails when the port reflects more than
-10 dB at the LO frequency, or when the first phase-0 edges of its runs differ.
The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis.

## Documents

- doc/design_review.rst: the review of the plan and what covers each case
- doc/failures.rst: design failures met on the way, with cause and fix
