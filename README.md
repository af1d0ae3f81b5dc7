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

Every figure below is from the schematic (no block is drawn yet), at the four
corners, from three runs of this configuration made on 2026-12-19 and
2026-12-20: a clean-clone CI run (`signoff run signoff/kislo.toml`) for the
conversion, supply, power-down, stability and noise benches;
`signoff sim signoff/kislo.toml wakeup` for the wake-up and function rows; and
`signoff sim signoff/kislo.toml blocker` for the compression rows, run after the
blocker deck took its present tolerances. tools/results.tcl prints the table
from the runs' values (`make results` does so for the last `signoff run`). A row
with mismatch samples shows its worst sample. Rows that are not met, or not
built yet, stand in `signoff/pending` with their reason.

| row | limit | typ | slow_cold | slow_hot | fast_hot | unit | view |
|---|---|---|---|---|---|---|---|
| conversion_gain | at least 30 | 33.97 | 35.04 | 34 | 34.46 | dB | schematic |
| rejection_20mhz | at least 25 | 31.59 | 35.11 | 34.76 | 27.3 | dB | schematic |
| compression_20dbm | at most 1 | -0.4263 | -0.2641 | 0.03932 | 0.7215 | dB | schematic |
| supply_rejection | at most -35 | -46.21 | -36.22 | -43.89 | -43.41 | dB | schematic |
| powerdown_current | at most 10 | 0.2633 | 0.05844 | 0.05844 | 1.155 | uA | schematic |
| wakeup_settling | at most 5 | 2.064 | 2.077 | 2.075 | 2.104 | us | schematic |
| wakeup_order | at least 0 | 0.002736 | -0.009782 | -0.008247 | -0.03766 | us | schematic |
| active_power | at most 25 | 13.21 | not run | not run | not run | mW | schematic |
| function_typ | at least 30 | 33.47 | not run | not run | not run | dB | schematic |
| function | at least 30 | 33.47 | 33.21 | 32.26 | 33.36 | dB | schematic |
| tia_phase_margin | at least 45 | 99.17 | 99.6 | 99.6 | 98.17 | deg | schematic |
| cmfb_phase_margin | at least 45 | 89.06 | 89.39 | 89.39 | 87.96 | deg | schematic |
| model_agreement | at least 0, at most 1 | not run | not run | not run | not run | dB | no bench yet |
| sequencer_bench | at most 0 | not run | not run | not run | not run |  | no bench yet |
| sequencer_reset | at most 0 | not run | not run | not run | not run |  | no bench yet |
| flow_violations | at most 0 | not run | not run | not run | not run |  | no bench yet |
| flow_slack_slow | at least 0 | not run | not run | not run | not run | ns | no bench yet |
| flow_slack_fast | at least 0 | not run | not run | not run | not run | ns | no bench yet |
| noise_figure (stretch) | at most 4 | 3.829 | 3.136 | 5.558 | 4.31 | dB | schematic |
| compression_17dbm (stretch) | at most 1 | -0.09475 | -0.1289 | 0.08392 | 0.9 | dB | schematic |

Figures that no row holds, from the same runs:

| bench | figure | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| conversion | gain_i_db | 35.79 | 35.04 | 34 | 34.58 |
| conversion | gain_q_db | 33.97 | 35.29 | 34.09 | 34.46 |
| conversion | s11_db | -39.21 | -18.56 | -16.82 | -20.18 |
| conversion | power_mw | 13.21 | 10.23 | 10.43 | 16.7 |
| blocker | drain_swing_mv | 57.63 | 115.1 | 95.72 | 58.03 |
| powerdown | idd_bias_ua | 0.01255 | 0.003868 | 0.003868 | 0.03822 |
| powerdown | idd_lnta_ua | 0.02327 | 0.002278 | 0.002278 | 0.1125 |
| powerdown | idd_lo_core_ua | 0.0793 | 0.01322 | 0.01322 | 0.4696 |
| powerdown | idd_tias_ua | 0.1419 | 0.03845 | 0.03845 | 0.4907 |
| wakeup | settle_vcmo_us | 0.4549 | 0.5388 | 0.499 | 0.4365 |
| wakeup | settle_lnta_gate_us | 1.286 | 1.502 | 1.534 | 1.081 |
| wakeup | settle_cm_in_i_us | 0.6244 | 0.7129 | 0.7093 | 0.5664 |
| wakeup | settle_cm_out_i_us | 0.4911 | 0.5382 | 0.5182 | 0.4378 |
| wakeup | settle_rf_us | 2.064 | 2.077 | 2.075 | 2.104 |
| wakeup | lo_release_us | 2.067 | 2.067 | 2.067 | 2.067 |
| wakeup | drain_peak_v | 1.24 | 1.26 | 1.217 | 1.361 |
| wakeup | gain_i_db | 33.47 | 33.57 | 32.61 | 33.36 |
| wakeup | gain_q_db | 33.53 | 33.21 | 32.26 | 33.6 |
| noise | nf_lnta_db | 1.547 | 0.5167 | 2.463 | 2.276 |
| noise | tia_noise_pa | 11.08 | 10.01 | 12.94 | 11.93 |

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

Time of each bench at each corner, in minutes: ngspice's elapsed time of each
one-thread run in the session's runs, with 12 to 16 runs sharing the eight
cores (supply: one entry a mismatch sample; stability and noise take seconds).
Printed by `make results` (tools/bench_times.tcl).

| bench | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| blocker | 27.1 | 24.1 | 21.7 | 31.5 |
| conversion | 8.7 | 8.4 | 7.6 | 10.6 |
| noise | - | - | - | - |
| powerdown | 5.2 | 4.2 | 3.7 | 4.7 |
| stability | - | - | - | - |
| supply | 13.9 + 13.3 + 13.6 | 11.7 + 11.1 + 11.1 | 10.8 + 10.1 + 11.5 | 15.0 + 14.9 + 14.8 |
| wakeup | 55.9 | 51.8 | 47.9 | 63.0 |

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

## Status

The chain works at every corner on the schematic. Rows not met and parts not
built yet are in `signoff/pending`: the wake-up order (the RF node settles
8 to 38 ns after the LO release at three corners), the real-number model, the
sequencer's own bench and reset test, the OpenROAD flow, the drawn core and
the three later planted faults. The noise estimate, a stretch row, misses
its 4 dB limit at the hot corners. Further open points, none of them a row:

- The LNTA draws 3.98 to 5.50 mA over the corners (4.7 mA planned), because
  its replica diode does not see the input device's drain voltage.
- The LNTA drain swings 96 to 115 mV at the slow corners under the -20 dBm
  blocker, about 40 ohm where the plan budgets 20 ohm, without compression.
- lo_core: when lo_en arrives late in a 2xLO half period, the first phase-0
  pulse merges with the hold, so phases 0 and 270 are high together once at
  start-up. The kislo_rx benches release lo_en at a fixed time, where the
  start is repeatable; the duty cycle is 20% at slow_cold.
- At one supply-bench run the operating point converged only through
  ngspice's transient fallback.
- A CI run takes longer than the 60 minutes aimed at. The wake-up bench alone
  runs 48 to 63 minutes a corner with the sequencer's bridges, and its runs
  start only after the conversion, blocker, supply and power-down runs.

## Documents

- doc/design_review.rst: the review of the plan and what covers each case
- doc/failures.rst: design failures met on the way, with cause and fix
