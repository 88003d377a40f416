Design review
=============

The plan of filtemp was reviewed against the specification and its locked limits
before any circuit was drawn, and again when the scaling divider left the core. Each
finding below holds a failing case that was shown by hand calculation or by a kit
probe. The last column names the run that covers the finding and its figure today;
"tt" is the typical corner (3.3 V, 27 C) and every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, figure today
   * - R1
     - Nine single npn13G2 at tt, 30 samples: the kit draws each instance's area
       with 10% sigma, so the untrimmed offset is about 8.5 C (1 sigma).
     - high
     - Each unit is a cluster of N = 16 separate devices, typed out by
       ``blocks/core_array.py``.
     - ``make offset`` and ``make offset-n1`` (30 samples each): 2.22 C at N = 16 (30 of 30 samples), 5.53 C at N = 1 (26 of 30 samples solved)
   * - R2
     - The npn13G2 card scales the junction law by NF(T), so the zero-TC voltage is
       about 1.04 V, below the 1.08 V minimum of the VREF window.
     - high
     - A regulated scaler (gain 1.125 from nine equal rppd units) lifts vref_core
       to about 1.18 V ahead of the unity VREF buffer (see R10).
     - reading bench, ``vref_27_v`` and ``vref_tc_ppm``: 1.1791 V at tt, box 17.1 / 36.0 / 10.0 ppm/C at tt / slow_cold / fast_hot
   * - R3
     - 10 kHz ripple on vdd: the Miller network holds pg near AC ground, so only the
       loop gain rejects the ripple, 26 to 33 dB with a 1 to 2 MHz crossover.
     - high
     - Error amplifier with a gain-bandwidth near 20 MHz and rppd degeneration of the
       pass device, copy and bias copies, which keeps the pass stage's gain near 1.
     - psrr bench at -40, 27 and 125 C: 34.96 dB at tt 27 C, 33.0 to 36.7 dB over the runs that solve, open (see the design notes)
   * - R4
     - slow_cold, first instant of track: the reset 4 pF kicks the buffer, the input
       pair leaves its linear range and its gate charge kicks vref_core and
       ptat_core, millivolts that remain at the sampling instant.
     - high
     - Buffer input pair with I_tail/gm of at least 0.2 V and Cc below 1 pF, an
       output stage that sources the track charge. A reservoir is allowed.
     - reading bench, end-of-track error and core excursions: worst end-of-track error 0.175 mV (VREF, slow_cold -40 C, above the 0.1 mV target), vref_core 0.124 mV, ptat_core 0.055 mV
   * - R5
     - The start-up row passes with the start-up removed, because ngspice ramps from
       an operating point at vdd = 0, where every PMOS gate sits at 0 V.
     - high
     - The startup bench adds the zero-current state at full supply (PMOS gate
       lines at vdd, ``uic``). Release at 0.2 to 0.25 of the typical current with
       hysteresis. A planted fault removes the pull-down.
     - startup bench and the fault ``startup_no_pulldown``: 14.5 us worst over every corner at -40 and 125 C, zero-current state 6.5 to 10.5 us; with the pull-down removed the zero-current case reads 52.5 us to never (999 us) at all six, so the row fails while the ramp case still passes
   * - R6
     - The kit's logic inverters are 1.2 V devices and leave an NMOS switch about
       0.15 V of drive at VREF.
     - high
     - sg13_hv inverters on vdd with non-overlapping phases drive sg13_hv switches,
       Ron times 4.4 pF of 0.6 ns at slow_cold.
     - every reading row uses ``benches/adc_load.sp``
   * - R7
     - K in whole units of R3 moves the box coefficient by tens of ppm/C, and the
       core alone gives about +2.1 C of trimmed error at the ends.
     - medium
     - R3 of eight units, K set from the core's sweep, A chosen as the minimax gain.
     - reading bench at three corners: 1.39 / 2.01 / 2.16 C at tt / slow_cold / fast_hot
   * - R8
     - The offset row's sigma from 30 seeds has a 13% standard error and the first
       budget used one device's sigma for the amplifier pair.
     - medium
     - Pair of 1000 um^2 each with a long strong-inversion load, target 2.2 C.
     - offset bench, as R1
   * - R9
     - A model bench that repeats the transistor reading in each of 33 runs costs
       about 165 core-minutes alone.
     - high
     - The agreement has its own bench at tt, faults aim at short rows, and the
       README keeps a measured run-time table.
     - README, run-time table
   * - R10
     - The scaling divider in the core loads the pass device, so the copy carries
       I + V(g)/(2 Rb) and VPTAT is no longer PTAT. Keeping that error small needs
       21 uA in the divider and the supply total reaches about 145 uA.
     - high
     - The divider left the core. The pass device carries exactly 2I and the copy I.
       The new scaler block holds the divider behind its own amplifier (7.2 uA).
     - supply bench: 107.7 uA at tt. The project's own row ``vptat_ptat`` holds VPTAT within
       3% of a line through 0 K: 1.70 / 1.71 / 1.70% at tt / slow_cold / fast_hot
   * - R11
     - With the divider in the core, the start-up can release while only the divider
       conducts. An amplifier offset of the sign that raises pg then turns the core
       off again, and the start-up can cycle.
     - high
     - Cured with R10: every microampere of the pass device now flows in the npn
       branches. The start-up case is run with amplifier offsets of both signs.
     - ``make startup-offset``: with +1 mV and -1 mV on the pair at -40 C (tt) the macro starts from the ramp and from the zero-current state, VREF 1.187 V and 1.165 V at 20 us
