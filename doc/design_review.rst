Design review
=============

The plan of the receive front end was reviewed twice before design work, by
reading and hand calculation, with the requirements and the plan as the only
inputs. Each case below was shown on a concrete operating point. The table
keeps the case, its severity, the fix that the design carries, and the test or
run that covers it now. Figures quoted under "covered by" come from the runs
named in the datasheet.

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
     - The timing runs and the time of each bench at each corner in the
       README, and the integration entries of doc/failures.rst.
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
     - 40 pF of shunt MIM at each baseband node, 60 pF across each pair.
     - The blocker bench prints drain_swing_mv. The planted fault Cb units
       must fail rejection_20mhz.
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
