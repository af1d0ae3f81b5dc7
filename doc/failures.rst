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

Compression read before the poles settled, and a settled expansion
-------------------------------------------------------------------

The blocker bench read its -20 dBm window 200 to 300 ns after a 10 ns blocker
step, while the 2 and 4 MHz poles were still 5 to 15% short of their final
step, so a true compression of 1.00 dB read 0.82 dB on a synthetic two-pole
signal. Each level (none, -20 dBm, -17 dBm) now runs its own pair on the same
timeline from t = 0 and is read from 0.50 to 0.60 us. The settled runs still
read an expansion at typ (old lo_core and LNTA, gear with trtol = 20): the
gain without a blocker was 34.305 dB over 0.40 to 0.45 us and 34.307 dB over
0.52 to 0.62 us, and the -20 dBm gain stood 0.30 to 0.34 dB above it in every
window from 0.40 us on. The LNTA alone into 20 ohm compresses slightly under
the -17 dBm blocker (0.12 dB at slow_cold), so the expansion arises in the
mixer or at baseband. Its mechanism has not been isolated. The compression
rows are judged as printed, with no exception for a negative figure.
