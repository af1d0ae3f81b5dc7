Design failures
===============

Each entry is a failure met while building the receive front end, with its
cause and the fix that the design or its benches now carry.

Sequencer clocked twice a period in d_cosim
-------------------------------------------

The sequencer released the LO after 1.03 us instead of about 2 us when it ran
inside ngspice. The input bridge had a low and a high threshold (0.3 and 0.7 of
vdd), and between them it passed an unknown level, so every refclk edge reached
Icarus as 0 to x and then x to 1, two rising edges. Both bridge thresholds are
now at vdd/2, and the release comes 52 counts after the synchroniser, as in the
stand-alone Icarus run.

Phased SIN source offset before its delay
-----------------------------------------

A second blocker source, started at 0.9 us with a phase chosen to continue the
first, put a constant of its amplitude times the sine of that phase on the
port from t = 0, because ngspice holds a delayed SIN source at that value
until its delay. The blocker bench now drives one behavioural bench source
whose blocker part is an envelope from a PWL source times a continuous sine.

Icarus wrote no sequencer image
-------------------------------

Compiling the sequencer with the kit's cell models gave only "sorry: ifnone
with an edge-sensitive path" messages and no output file. The build passes
-gno-specify, since the sequencer's d_cosim run needs no cell timing.

Chain transients slower than planned
------------------------------------

The first chain netlist took 0.68 CPU-seconds per simulated nanosecond with the
2xLO from pulse sources, about 11 CPU-minutes per simulated microsecond against
the 6 that the plan assumed. Device evaluation took 91% of the time. Every
corner of a pulse source is a breakpoint, so the 2xLO forced 72 time points per
nanosecond. The benches now feed the kit buffers a 2xLO sine, which the
buffers square up, and the time points fell to 38 per nanosecond (0.45
CPU-seconds per nanosecond). The conversion bench also runs three tone phases
instead of two pairs, and the blocker and supply benches were shortened to the
settling that their read windows need.

Supply tone read while the offset settled
-----------------------------------------

A supply bench cut to 0.45 us, with a 10 MHz fit over 0.25 to 0.45 us, gave
-19.6 dB on I with no mismatch at all. The output offset was still moving by
about 1.2 mV in that window after the LO release, and a ramp over two whole
periods of the fit projects onto its sine term with an amplitude of 2k/omega,
0.19 mV here. The bench is back at the plan's 0.8 us with the read over 0.6 to
0.8 us, and the fit carries a drift term.

Blocker steps read before they settled
--------------------------------------

With 250 ns between blocker steps the pair-difference gain still swung by about
1 dB when it was read, so the compression figure of 0.86 dB at -20 dBm was not
a settled one. Most of that swing was the wrong blocker frequency and the
trapezoidal wander described below. With gear the gain still rose by 0.1 dB
between 0.35 and 0.5 us, so a reference read before 0.4 us showed a false
expansion of 0.1 dB. The first blocker step is now at 0.5 us, the steps are
300 ns apart, and the fits of each read window carry a drift term.

Blocker at 3.2 MHz instead of 962.5 MHz
---------------------------------------

The first blocker runs showed a gain that swung by about 1 dB at 3 MHz and no
blocker at the LNTA drain. In a behavioural source ngspice puts each braced
parameter in on its own, so ``sin(2 * pi * {flo + foffset} * time)`` became
``2 pi (9.425e8) + (2e7) time``, a 63 mV tone at 3.2 MHz. The sum is now
bracketed outside the braces, and the blocker post-processing stops a run whose
drain shows no more blocker in the -20 dBm window than before it.

Trapezoidal integration wandered by millivolts
----------------------------------------------

With ngspice's default trapezoidal integration the baseband offsets of the
supply bench wandered by 1 to 3 mV over hundreds of nanoseconds, and the 10 MHz
supply figure read -36.6 dB at typical (-33 dB with trtol = 20). The same bench
with gear and reltol = 1e-4 settled smoothly to -6.0 and -6.4 mV by 0.5 us and
read -53.1 and -51.0 dB in every window from 0.3 us on, and gear at the default
reltol read -48.0 and -52.4 dB with offsets within 0.3 mV of that, at 1.6
times the cost of the trapezoidal rule. The trapezoidal rule rings on the sharp
switch-gate edges and leaves a charge error at each one. The same error put
the conversion gain at typ 0.5 dB below the gear result (33.96 against 34.47 dB
on I). Gear with trtol = 20 was cheaper than either but read -40.7 dB on Q, so
it was not used. Gear at the default tolerances is now the setting for every
simulation. The blocker deck loosens it to trtol = 20, after the gear blocker
at default tolerances ran past 45 minutes a corner under CI's load. The
conversion, wake-up and power-down decks set the trapezoidal rule with
trtol = 20, because their figures can bear it (0.5 dB low on gain and
rejection, averages of current, a 1% settling band).

Sequencer bridges slowed every step
-----------------------------------

A chain with the sequencer in d_cosim took 3.6 times the CPU time of the same
chain without it, and a single idle adc_bridge on a static node cost 2.5 times,
with about a third of all time points rejected, whatever the bridge's delay and
thresholds. The first wake-up bench (4.3 us) did not finish in 45 CPU-minutes.
With the bridges present ngspice took the same number of time points whether
trtol was 7 or 20, 4.7 times as many as the chain alone with trtol = 20. The
wake-up bench at 3.6 us had not finished after 62 CPU-minutes at typical. It
now starts en at 50 ns, ends at 3.0 us, and reads the 1 MHz tone over half a
period from about 0.38 us after the LO release, with a drift term in the fit,
where the plan asked for a whole period. Its limit is 85 minutes.

LNTA replica at the wrong drain voltage
---------------------------------------

The first LNTA drew 3.98 to 5.50 mA over the corners because its replica diode
sat at its own gate voltage while the input device's drain sat at the cascode
source, about 0.36 V at slow_cold. A replica under a cascode whose gate was at
vdd, like the main cascode's, left that cascode in triode at typ and fast_hot
(replica drain 0.49 V against 0.71 V), and fast_hot still drew 5.58 mA. Both
cascode gates now come from a PMOS follower one Vgs above the replica gate,
which puts the input device's drain at 0.36 to 0.41 V at every corner. A
resistor in the replica's feed instead of the follower raised ib_lnta to
0.95 V at slow_cold and starved the bias block's PMOS output (71 uA instead
of 97 uA).

Wide single-finger follower
---------------------------

A 32 um single-finger PMOS follower showed a 0.50 V threshold against 0.36 V
for 4 um fingers, and the cascode gate moved up instead of down. Wide devices
of the LNTA bias are now split into 4 um fingers.

LNTA replica mismatch
---------------------

Two 4.1 um replica fingers gave 4.7% (typ) and 5.1% (slow_cold) current
sigma over 100 seeds, above the 5% aimed at, because the kit's length
mismatch adds about 2% at any width. Three fingers give 4.2% and 4.5%.

Noise referred to the corner temperature
----------------------------------------

The noise bench took the 50 ohm source at the corner temperature, which adds
T/290 - 1 to the noise factor (fast_hot read 4.31 dB for about 3.91 dB). The
source resistor is now noiseless in the deck and the post-processing adds
4kT0R at 290 K.

Compression read before the poles settled
-----------------------------------------

The blocker bench read its -20 dBm window 200 to 300 ns after a 10 ns blocker
step, while the 2 and 4 MHz poles were still 5 to 15% short of their final
step, so a true compression of 1.00 dB read 0.82 dB on a synthetic two-pole
signal. Each level (none, -20 dBm, -17 dBm) now runs its own pair on the same
timeline from t = 0 and is read from 0.50 to 0.60 us.

An expansion made by the integration
------------------------------------

The settled blocker runs at typ (first lo_core and LNTA, gear with
trtol = 20) still read the -20 dBm gain 0.30 to 0.34 dB above the gain
without a blocker, in every read window from 0.40 us on. The same deck with
gear and reltol = 1e-4 read a compression of -0.004 dB, and the gain itself
0.36 dB higher. The trapezoidal rule at trtol = 20 read -0.44 dB, gear at
trtol = 10 read -0.06 dB and gear at the default tolerances +0.02 dB. The
expansion was the step control's error, which grows with the blocker's edges
at the switches. Gear at the default tolerances costs 1.5 times as much, and
its six runs took 17 minutes each in a clean-clone CI run with eight runs on
the cores, which left no room for the rest of the run inside CI's 120 minutes.
The deck therefore stays at trtol = 20 and runs the pairs without a blocker and
at -20 dBm only, so its compression reads about 0.3 dB low and the -17 dBm
stretch row is not measured. This is open.

Rejection high at fast_hot with trtol = 20
------------------------------------------

The conversion deck at gear with trtol = 20 read the 20 MHz rejection at
fast_hot 0.21 dB above gear with reltol = 1e-4, and the gains 0.16 to
0.19 dB high (first lo_core and LNTA). With trtol = 10 the differences fell to
0.02 to 0.05 dB at 1.2 times the cost. The conversion runs come last in a
sign-off run, so their length sets its end, and the deck stays at trtol = 20.
This is open.

Phases that overlapped or lost pulses
-------------------------------------

The first matched lo_core avoided overlap with weak devices on the rising path
of each driver. At slow_cold this gave 134 ps of skew against 27 ps at typ,
and with a slow three-stack latch the pulses narrowed until one was lost every
few periods. The kit buffers also hold the 2xLO high for 272 ps of a 265 ps
half period at typ, which the clock inverters stretch to 301 ps, so a gate
that takes a clock level and a divider output overlaps its neighbour. The
non-overlap now comes from window clocks, each a NOR that is high only while
the other side is low, and the driver taper is balanced.

Late hold release
-----------------

Minimum-size synchroniser flops ended the phase hold 200 ps after the clock
edge at slow_cold. At typ the release fell in phase 0's window, so phase 0
ran on out of the hold in 8 of 8 start-up runs, and at slow_cold phase 0
overlapped the end of phase 270 by 7.6 ps. A wider slave, stronger
synchroniser clocks and a static hold buffer end the hold early in phase
270's window. Widening the window clocks later (below) moved the w_n window
50 ps earlier, and start-up began on phase 90 in 8 of 8 releases at slow_hot.
A 16 um hold inverter, an 8/4 um flop output inverter and an 8 um ks_p
pull-up restored phase 0 as the first phase at every corner.

I/Q width offset
----------------

Phases 0 and 180 were 1.8 to 3 ps wider than 90 and 270, because the hold came
straight from a flop node held only weakly for half of each period, and the
phase gate's data PMOS turned on 18 ps after the window closed. A static hold
buffer and a 1 um data PMOS cut the offset to 0.3 to 0.7 ps.

Phase widths spread by mismatch
-------------------------------

With five mismatch samples at slow_cold the width spread reached 13.4 ps
against the 10 ps of phase_matching. A window's width is the difference of two
clock edges, so the 6 um NAND pull-up counted twice and the 6 um clock inverter
pull-down once, at a fanout near 7 with 80 ps edges. Phases 90 and 270, which
share w_p, moved most. The NAND pull-up, the clock inverter pull-down, the
window NOR, the phase gates' clock devices and the first driver stage were
widened, and the worst of five samples fell to 7.1 ps (3.6 ps at fast_hot).
The mismatched kit buffers that drive lo2x_p and lo2x_n put 1 to 4 ps of it
into the window difference. The sign-off run of signoff/core.toml draws other
samples, and there the spread still reached 14.6 ps at typ, 21.3 ps at
slow_cold, 24.7 ps at slow_hot and 12.7 ps at fast_hot, 8 of 20 samples over
10 ps, so the widening was not enough. The row stays open.

Operating point lost at a buffer input
--------------------------------------

With mismatch at slow_cold, two of twenty phases runs found no operating
point, with the trouble at the first node of a bench 2xLO buffer. The 2xLO
sines started at half supply, the buffers' highest-gain point. They now start
at the rails.

Ports joined by synthesis
-------------------------

Yosys made ready and lo_en one net, and the first synchroniser flop took a
constant D. A SPICE subcircuit cannot join two ports without a device, so the
synthesis script inserts a kit buffer on ready and a tie-high cell on the
constant.

Power-down post-processing looped
---------------------------------

Searching for the next refclk edge from the last crossing found that crossing
again, forever. The search now restarts half a refclk period later.

Wake-up bench over its CPU budget
---------------------------------

With the sequencer as 30 kit cells (about 420 transistors) the typical
wake-up run took 74 CPU-minutes for 76,559 time points. The logic adds no
points, but replacing it by resistors in a 150 ns sample cut the CPU time
from 110 to 34 s at the same points, so it is about 70% of the work at each
point. reltol = 3e-3 with a 100 ps step limit took 46 CPU-minutes but moved
the gain (29.9 and 24.5 dB against 27.9 and 27.7 dB on the same netlists) and
the drain peak, so it was rejected. KLU took about a fifth off a 150 ns
sample, and the deck uses it. The bench stays over 25 CPU-minutes a corner.

Fault rerun after the sign-off run
----------------------------------

signoff reruns a fault's row at every corner after all other checks. With the
Cb fault aimed at rejection_20mhz, that rerun is four conversion runs of 30 to
45 CPU-minutes each, which would have put about 45 minutes of wall time after
a sign-off run of about 95 minutes. The fault is aimed at a baseband bench of
the project's own instead (an .ac of the Rb-Cb poles and the TIAs driven as
by the mixer, a few seconds a corner), which reads 31 to 36 dB of 20 MHz
rejection and 14 to 17 dB with the fault.

Damped trapezoidal rule for the conversion
------------------------------------------

To cut the chain benches' time, the conversion deck at typ ran with the
trapezoidal rule damped by xmu = 0.4 and KLU. It took 194 to 201 s a turn
against about 360 s for gear with trtol = 20, but read the gain 0.86 dB low on
I and 0.41 dB low on Q and the rejection 0.69 dB low against gear with
reltol = 1e-4. At the default trtol it read both gains 0.31 dB low and took as
long as gear. Gear with trtol = 20 reads within 0.18 dB, so it stays.

Band-edge runs read the include's LO frequency
----------------------------------------------

The first run of the phases bench with the LO at 925.2 MHz failed in its
post-processing, because the posts took every frequency from
``benches/conditions.spice`` and could not read the 2xLO once it was written
as twice the LO. Had it been a number, the post would have measured the edge
spacing against the 942.5 MHz period and read 4.8 ps of error. The posts now
read the run's own ``.param`` lines over the include's and evaluate the
derived ones (tests conditions-1.1 to 1.3).

Wake-up order lost at fast_hot on a reordered netlist
-----------------------------------------------------

After the leaf sheets were redrawn, with their netlists equal device for
device but with the lines in another order, the clean-clone CI read
wakeup_order at -0.034 us at fast_hot where earlier runs had read +1.13 us.
The Q TIA input common mode dipped by about 1% of its final level after the
LO release, so the figure turned on differences as small as those between the
two runs. Cause: the phases are held high until the release, so three
switches' channel charge returns to the baseband nodes when the LO starts, and
with 40 pF of shunt per node it dipped the common mode by 2 mV. Fix: the same
160 pF of Cb split as 80 pF shunt and 40 pF across each pair, which leaves the
differential pole where it was and cut the dip at the TIA inputs from 0.77 to
0.51% on a deck of kislo_rx alone at fast_hot (design review case 29;
commit c47aff7). The wake-up
bench at fast_hot then read wakeup_order at +1.13 us, with the worst excursion
of the TIA input common mode after the release at 0.76% (`signoff sim`,
2026-12-20).

Planted Cb fault stopped applying
---------------------------------

The clean-clone CI after the leaf sheets were redrawn ended with the Cb fault
in error, because its patch still named the lines of the old baseband sheet.
The patch now follows the drawn sheet, and ``make check`` dry-runs every
planted patch against the sources (tests/patches.test), so a patch that no
longer applies fails in seconds instead of at the end of a sign-off run.
