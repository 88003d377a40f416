Design review
=============

The plan of filtemp was reviewed against the specification and its locked limits
before any circuit was drawn, again when the scaling divider left the core, and again
after the first whole circuit, before the core was drawn (R12 to R21 and L1 to L5),
once more when the model of the reading was built (M1 to M4), at the release
(N1 to N9), and when power-down, ready and the whole macro drawn were planned (P1 to P6)
and built (P7 onwards).
Each finding below holds a failing case that was shown by hand calculation, a kit
probe or a run. The last column names the run that covers the finding and its figure;
"tt" is the typical corner (3.3 V, 27 C). Figures of R1 to R11 are from the schematic
as it stood then. Figures of R12 onwards name their level, and "the sign-off run" is
``signoff run`` of both configurations on the design as committed, with the core
extracted, on 2026-12-25. "The release run" is ``signoff run --release`` of both
configurations of commit 4b1dae7 on 2026-12-26, and "the CI run of b9d795a" the
``.ci/run`` of that commit on a fresh clone, with the core, mirror and amplifier
extracted.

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
   * - R12
     - 10 kHz ripple on vdd at tt 27 C: VREF rejected 35.0 dB. The Miller network from
       pg to node b held pg to ground above 0.5 kHz, so the ripple sat on the pass
       device's Vsg.
     - high
     - The error amplifier folds the pair's current up to a PMOS mirror at vdd, and a
       PMOS second stage from vdd drives pg with its Miller network, so pg follows vdd
       above the dominant pole. A 10 pF reservoir on nbias and a faster buffer came
       with R15.
     - psrr bench, extracted core: 61.65 to 64.61 dB at the seven runs whose operating
       point solves by Newton. tt 125 C gives no operating point and slow_cold 125 C
       steps (see R13)
   * - R13
     - The ac runs at slow_cold and fast_hot -40 C had no operating point, two more
       solved only through the transient fallback, and 224 of 301 hints named nets that
       the extracted core does not have.
     - high
     - ``make nodeset`` writes hints from a power-up at every corner and at -40, 27 and
       125 C, picked by supply and ``hint_t``. ``layout/extracted.py`` gives the
       extracted string nets their schematic names. A testbench fails when its log
       shows stepping, the transient fallback or a hint on a missing net, or when its
       operating point is not the working state.
     - psrr and loops benches, extracted core: every run at -40 and 27 C solves by
       Newton. tt 125 C and slow_cold 125 C do not, after three attempts (design
       notes, "Operating point at 125 C"), and stay open
   * - R14
     - ss, 3.0 V, 125 C: the cascode-line sink sat 3 mV from triode; at ff, 3.0 V,
       125 C the pair had 0.167 V.
     - high
     - The cascode line's rppd string went from 32 to 28 segments, and the amplifier's
       new devices were sized for 0.1 V at every crossing.
     - ``make crossings``, schematic: at least 0.147 V at every crossing. The project's
       row ``headroom`` holds 0.1 V at both temperature ends of every corner, which
       includes ss, 3.0 V, 125 C (extracted core)
   * - R15
     - Against its quiet value the sampled VREF missed by 0.14 to 0.29 mV at the
       extreme corners, and the bench compared it with vref_scaled, itself kicked.
     - medium
     - Each output is compared with its own quiet value (the operating point, or the
       end of the reset phase for a power-up). The buffers' output sinks kicked nbias,
       so nbias got a 10 pF reservoir, and the VREF buffer was made faster (design
       notes).
     - reading bench, rows ``settle_vref`` and ``settle_vptat``, extracted core:
       VREF 0.041 / 0.037 / 0.047 mV and VPTAT 0.015 / 0.017 / 0.015 mV at tt / slow_cold / fast_hot (worst over -40 to 125 C)
   * - R16
     - At slow_cold VPTAT still rose by 0.16 to 0.20 mV through the averaging window.
     - medium
     - Every temperature starts at the operating point, the quiet state, and averages
       periods 3 to 6 (see N2).
     - reading bench, extracted core: VPTAT departure from PTAT 1.69 / 1.70 / 1.69% in
       the release run
   * - R17
     - ``make test`` on a fresh clone stopped with "No module named pytest".
     - high
     - Every make target builds ``build/venv`` from ``requirements.txt`` on first use.
     - the README's two commands in a fresh clone with an empty home folder, in
       ``.ci/run``
   * - R18
     - CI took 31 minutes on 8 cores before any extraction; the reading took 14 minutes
       a corner and the start-up fault reran 7-minute transients.
     - high
     - The reading starts from the operating point where it solves (4.7 minutes at tt
       on the schematic), the start-up bench runs 47 us instead of 120 us (see N2), the planted
       start-up fault aims at the short ``startup_offset`` bench, the extracted core
       loses its shorted dummies and runs its npn13G2 at selft=0, and both
       configurations start at once.
     - README, run-time table, measured
   * - R19
     - The start-up with an amplifier offset of either sign ran outside CI.
     - medium
     - The ``startup_offset`` bench (no sampling loads) starts from the ramp and from
       the zero-current state with 2.5 mV of either sign on a fold sink, 1.2 mV at
       the input, at every corner and both temperature ends.
     - project row ``startup_offset``, extracted core: 12.5 to 18.5 us over the six runs; with the start-up pull-down removed (planted fault) 999 us at six of six (the release run; see N8)
   * - R20
     - Test inputs lived inside the tests.
     - low
     - A reading log captured from ngspice, a truncated copy and a garbled copy live in
       ``tests/cases``.
     - ``tests/test_cases.py``
   * - R21
     - A capacitance-only extraction can fail ``core_function`` only when the core is
       dead or miswired.
     - medium
     - The end-of-track error of each output and the end-of-track excursion of
       vref_core and ptat_core are rows of the project's own configuration at every
       corner, each at most 0.1 mV.
     - reading bench, rows ``settle_vref``, ``settle_vptat``, ``kick_vref_core`` and
       ``kick_ptat_core``, extracted core
   * - L1
     - The offset row with the extracted core: hints on the string nets that Magic
       renames; with partial hints 16 of 30 samples failed.
     - high
     - As R13: the string nets keep their schematic names.
     - offset bench, extracted core: 2.59 C, 30 of 30 samples solved
   * - L2
     - Compensation to vdd by a capacitor from pg alone needs 15 nF for 43 deg.
     - high
     - As R12: Miller splitting around a PMOS second stage from vdd.
     - loops bench, extracted core: core loop 55.5 to 62.5 deg at the seven runs that
       solve; start-up row 12.5 to 18.5 us over the six runs
   * - L3
     - CI with the drawn core on 8 cores: 36 to 43 minutes.
     - high
     - As R18.
     - README, run-time table
   * - L4
     - LU.b on a 14 x 14 npn13G2 array: the cells' p+ rings are uncontacted, and a pair
       dummy at a drain end stays in LVS.
     - high
     - Every ring is contacted to vss with Metal1. The project's own rule check counts
       only contacted p+ as a tie. The pair's groups end on tail and its dummies tie
       drain, gate and source to tail.
     - ``make rules`` (0 violations), DRC and LVS of ``signoff/filtemp_core.toml`` (pass)
   * - L5
     - ``core_function`` cannot be moved by a capacitance-only extraction.
     - medium
     - Kept as the analog configuration's smoke test; the rows of R21 judge the drawn
       core's capacitance.
     - ``core_function``: 1.1791 / 1.1812 / 1.1741 V at tt / slow_cold / fast_hot; R21 rows
   * - M1
     - A model that interpolates the core between five block temperatures with smooth
       laws misses any term that turns on at one end: dVbe/(kT/q) rises faster above
       85 C (the npn's collector-substrate leakage), and a line in T left 19 uV there.
     - high
     - dVbe carries a term in exp(-Eg/kT); the agreement bench checks the model against
       the transistors at temperatures that are not the block runs'.
     - agreement bench at tt: 0.009 C worst (limit 0.4 C)
   * - M2
     - The two stretch rows gate nothing, so a circuit fault aimed at them catches
       nothing, and a slip that moves the model's reading would go unseen.
     - high
     - The project's own row ``model_trimmed_error`` holds the model's trimmed error to
       the specification's 3 C at every corner; the planted fault draws the PTAT copy at
       the cascode's length.
     - model bench: 1.386 / 1.977 / 2.146 C at tt / slow_cold / fast_hot; with the fault
       16.7 to 19.8 C at the three corners (the sign-off run's faults check)
   * - M3
     - The mismatch row runs the model bench 30 times. With the macro's ``.noise`` in
       every run and the loops and psrr runs at 125 C waiting out 6 and 4 minutes, CI
       would pass 30 minutes.
     - medium
     - A mismatch sample skips ``.noise`` (only the corners judge the noise row), and the
       psrr and loops runs stop after 2 and 3 minutes; their runs that solve take well
       under a minute.
     - README run-time table
   * - M4
     - ``reset`` in an ngspice control block restores the deck's temperature, so a bench
       that sets the temperature before it runs every point at its corner's temperature.
     - high
     - The model's decks set the temperature after ``reset``, and the model bench
       refuses a log whose analyses are not at the temperatures meant.
     - ``tests/test_model.py``; design notes, "Model of the reading"
   * - N1
     - The core loop at tt 125 C on the extracted core, from the 5-digit hints: Newton
       cycles in the internal collector nodes of all 144 npn13G2 while every hinted net
       sits within 1 mV; slow_cold 125 C fails alike, and all 30 offset samples at
       fast_hot 125 C needed stepping.
     - high
     - The macro has no hints. ngspice's default dynamic gmin stepping, which ends in
       Newton on the whole circuit, reaches the working state at every corner; each
       testbench refuses the transient fallback and a state off the working one.
     - release run: psrr 9 of 9 runs (61.7 to 66.2 dB), loops 9 of 9 (core loop 55.2
       to 62.4 deg), headroom 6 of 6 (0.145 to 0.207 V); ``make offset-corners`` 120 of
       120 samples; ``make integration``: hints moved by +1 and -1 mV at 125 C solve at
       all three corners
   * - N2
     - CI at 38.7 minutes on 8 cores; the reading 25 to 27 minutes a corner, each
       start-up run 8 to 10 minutes, the faults 7 minutes after the rows.
     - high
     - The reading starts from the operating point at every temperature, runs 7 us with
       KLU and a 10 ns step ceiling; the start-up testbenches use KLU, the ceiling and
       windows 8 us past the slowest start.
     - reading against the old deck side by side at tt: 196 s against 968 s (0.20);
       release run: reading 3.5 minutes a corner, start-up runs at most 3.0 minutes,
       faults 70 s; README, run-time table
   * - N3
     - An SoC's top-level simulation at 125 C: the 335 rounded hints (224 on linear
       rppd nets) throw Newton into N1, and three hints sat far from the state.
     - medium
     - The hints and their generator are gone; only the sampling load's two switch
       gates are hinted, beside its latch. The datasheet has "Simulating the macro".
     - ``make integration``: 9 of 9 cases reach the working state by gmin stepping
       from ngspice's defaults; datasheet table
   * - N4
     - The linear reading's bowl, +1.39 C at both ends at tt, is the same on every part.
     - medium
     - A second-order reading T = A2 r + B2 + C (r - r27)^2 with A2 and C fixed from the
       typical reading (``make constants``), the trim still applied to B2.
     - rows ``trimmed_error_second_order`` (at most 1.2 C) and
       ``trimmed_error_second_order_mismatch`` (at most 1.5 C): CI run of b9d795a on the
       three extracted blocks, 0.045 / 1.046 / 0.738 C at tt / slow_cold / fast_hot, and
       0.06 to 1.07 C over the model's 30 samples (design notes, "Second-order reading")
   * - N5
     - The datasheet lacks the supply sensitivity, the sampling envelope, the buffers'
       output impedance and the area.
     - medium
     - Envelope figures from runs at and beyond its edges (``make envelope``), the area of
       each drawn block and an estimate for the rest.
     - the datasheet's "Operating envelope" and "Drawn blocks and area", each figure
       with its run (design notes, "Operating envelope")
   * - N6
     - Once the PTAT mirror is drawn, the planted copy-length fault on its schematic
       changes nothing that a row simulates.
     - high
     - The model-moving fault now enters the top unit of the scaler's divider at twice
       its length, in a block that stays a schematic; the copy-length fault is gone.
     - the faults check of the macro's configuration at all three corners: caught in the
       CI run of b9d795a (2 of 2 faults); the patched scaler reads 7.9 C at fast_hot
       (``signoff sim`` of the model on a patched copy)
   * - N7
     - Drawn blocks rename the devices that the headroom and start-up offset
       testbenches reach by name.
     - high
     - ``layout/extracted.py`` names every MOS of a drawn block after its schematic
       device, its parallel fingers joined into one instance. The headroom testbench
       fails unless each of its 30 listed devices (now with the input pair) prints a
       margin, and the start-up offset testbench echoes the delvto it applied.
     - CI run of b9d795a: headroom 6 of 6 runs with all 30 devices, least margin
       0.139 V (input pair, fast_hot 125 C); start-up offset 6 of 6 runs, 13.5 to
       18.5 us, each echoing the delvto of 3.3 mV of either sign that it applied
   * - N8
     - A starved state (both outputs railed near 2.3 V and steady) read as settled.
     - high
     - A case settles only with VREF in 1.08 to 1.32 V, VPTAT within 5% of its PTAT
       value (8% with the applied offset) and its last three samples still.
     - ``tests/test_measure.py`` and ``tests/test_post.py`` (steady 2.3 V, slow creep);
       release run: start-up 12.5 to 18.5 us, planted fault 999 us in six of six
   * - N9
     - A second draw of 30 samples at tt read 3.30 C against 2.59 C on the sign-off's
       seeds; the fold sinks gave about 1.7 C.
     - high
     - Fold sinks at 16 um and 166 um2 each on a half-unit reference, cascode string
       retuned.
     - ``make offset-seeds`` (seeds 11 to 13, 90 samples): 2.86 C before, 2.36 C after,
       against the design target of 2.2 C (missed, design notes); release run 2.28 C;
       start-up rows at -40 C 14.5 / 16.5 / 12.5 us
   * - P1
     - In power-down each buffer's output PMOS stays on against the output switch
       (0.26 to 1.7 mA at tt, probe).
     - high
     - A PMOS gated by run holds each buffer's ``stage1`` at vdd; the power-down current
       is read from a transient 100 us after en falls.
     - CI run of 11880b3: powerdown_current 0.009 to 0.037 uA at every corner, -40 and
       125 C, read 100 to 104 us after en falls, with run, nbias and both outputs within
       0.1 V of vss and pg, pc and both buffers' ``stage1`` within 0.1 V of vdd in every
       run (the post refuses a run otherwise)
   * - P2
     - dvdd lost while running leaves the up-shifter's latch holding run at 1.
     - high
     - A second pull-down of run from the vdd side, driven from the shifter's low side.
     - CI run of 11880b3: run_after_dvdd_loss at most 0.4 uV 20 us after dvdd is gone
       (six runs of the enable testbench), dvdd_loss_current 0.009 to 0.037 uA; the planted
       fault without the pull-down reads 3.6 V and is caught
   * - P3
     - Registers between en and run make every operating point depend on the clock's
       level at t = 0.
     - medium
     - run comes from en through the shifter alone; only ready is registered.
     - Every row's operating point has en high and no register between en and run: the
       CI run of 11880b3 found every one in the working state; the datasheet says that
       ready's value in an operating point is arbitrary
   * - P4
     - The wake testbench at slow_cold with the ready logic at transistor level costs
       3.8 to 4.6 minutes, and CI about 24 minutes.
     - medium
     - Time one wake run before N and the budget are fixed; the logic's flow at the head
       of CI; d_cosim where only the sequence matters.
     - Timing run at slow_cold -40 C (design notes, "Ready logic in ngspice"): 339 s with
       the gate netlist against 263 s with d_cosim, ratio 1.29; N = 16 from the same run.
       The rows of the specification run without the ready logic, the wake testbench with
       d_cosim. CI of 11880b3 overran 20 minutes (README, "Run time")
   * - P5
     - A dip that halves the core current leaves ready high while the reading is wrong.
     - medium
     - good compares the sense copy at half its running value, ANDed with a supply
       monitor at 2.9 V.
     - CI run of 11880b3: dip_ready_fall 2.0 periods for both dips at tt and slow_cold,
       first_reading_after_dip 0 C (six digits); good's falling threshold at 60 to 68% of
       the running current in the start-up's block runs
   * - P6
     - The outputs follow a slow supply ramp far above their value (1.77 V at
       slow_cold).
     - medium
     - Outputs held below 0.1 V while en is low; ramp peaks stated in the datasheet.
     - CI run of 11880b3: outputs_ramp_powered_down at most 0.092 V with dvdd up or absent;
       peaks with en high from ``make ramp-running`` in the datasheet and the design notes
   * - P7
     - ready falls 2.0 periods after a dip starts; an end of track 85 C off passed the
       one-period rule.
     - medium
     - Keep readings with ready high three periods later; state the vss reset.
     - dip_ready_fall, at most 3 periods
   * - P8
     - npn13G2 crossed against rppd: 3.33 C trimmed error (ff, bcs npn13G2),
       50.8 ppm/C (ss, wcs npn13G2).
     - high
     - K 59/8, curvature stage on ptat_core.
     - CI run of 3efc7e3: crossed rows 2.07 and 1.95 C, 36.5 and 28.2 ppm/C
