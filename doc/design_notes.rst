Design notes
============

Each design failure met while building the first whole circuit, with its cause and
fix. Figures name the run that showed them. The runs are on the schematic, except in
the entries on the drawn core, which name a KLayout DRC run of ``layout/core.py``.

Cascode line starved the mirror
-------------------------------

The first cascode line stacked a diode copy of the mirror device, an rppd drop and
a diode at the cascodes' density from vdd. The copy's Vsg ended up in the mirror's
Vsd, so the stack needed about 2.5 V and, with the body effect of the upper diode,
pulled ``pc`` to 0.10 V at tt with its NMOS sink in triode (core loop testbench,
``benches/block/core_loop.sp``). The copy was dropped. The cascode gate now sits one
rppd drop (0.96 V at tt) plus one diode below vdd, and the diode runs at the
cascodes' density with their source potential, so the body effect cancels. The
mirror's Vsd is the rppd drop less its own degeneration.

Input pair squeezed at 125 C
----------------------------

With the NMOS mirror load at L = 16 um, ``da`` sat at 0.82 V at 125 C while the
tail fell to 1.04 V, so the input pair had 66 mV of Vds - Vdsat (core loop testbench,
tt process at 125 C). The load and the second stage went to L = 8 um at the same
W/L ratio and the margin rose to 0.18 V.

Zero-current state in block testbenches
---------------------------------------

The core loop testbench without the start-up found the zero-current state at every
temperature, as the Kuijk core must. A bench-side pull-down current on ``pg`` worked at
tt but left the slow_cold operating point unsolved for minutes. The testbench now
carries the real start-up block.

Operating point of the whole macro
----------------------------------

The operating point of the macro failed with ``singular matrix`` at the buffers'
Miller nodes and at other high-impedance nets, and at -40 C even with hints. Two
changes make it converge at tt from -40 to 125 C: the testbenches give hints on the
core, start-up, scaler and load nets (``benches/nodeset.sp``), and every run adds
``rshunt=1e12``, a solver shunt of 1 TOhm on every node. That shunt draws at most
3.6 pA, four orders below the smallest current that any row reads (the start-up's
75 nA bleed). Under mismatch the operating point still lands in a wrong state for
some samples (see the offset entry below).

Buffer topology
---------------

A PMOS pair whose input sits at 0.55 V cannot drive a PMOS output gate near
vdd - 0.9 V from an NMOS mirror, because the mirror holds its output near one NMOS
Vgs. The buffer's first stage is therefore folded: NMOS sinks and cascodes carry the
pair's current up to a PMOS mirror at the output gate's level.

Scaler margin read high
-----------------------

Voltage injection alone read the scaler's phase margin as 82 to 89 deg, because above
a few MHz the input pair's gate is no longer a much higher impedance than the
divider tap. The loop testbench combines voltage and current injection for every loop.

Core loop rang up under the sampling loads
------------------------------------------

With a 0.38 pF Miller capacitor the core loop crossed over at 1.36 MHz with -9.9 deg
of phase margin (loop testbench, tt). The pole of the 1100 um^2 of PMOS gate on
``pg`` sits just above that crossover. Under the switching loads the macro rang up at
about 1.3 MHz, collapsed after 15 us and was restarted by the start-up, over and over
(30 us transient of the whole macro, tt). The Miller capacitor went to 1.5 pF (32 um
square), which puts the crossover at 451 kHz with 73.5 deg. Neither a larger nulling
resistor, nor twice the second-stage current, nor a fixed bias on nbias or the tail
gained more than a few degrees.

Kick on ptat_core
-----------------

At each track edge the VPTAT buffer's input pair throws its gate charge onto
ptat_core, which only RL (about 140 kOhm) holds. The node swung by about 130 mV and
still drifted at the end of track (0.13 mV at 27 C, 0.26 mV at 125 C). A 10 pF
cap_cmim on ptat_core holds the end-of-track error of VPTAT within 0.04 mV.

VREF supply rejection, three attempts
-------------------------------------

The rejection at 10 kHz is about 1/(beta A) of the core loop, so it falls with the
crossover that the margin needs. The three attempts are recorded here.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Core loop
     - Rejection at 10 kHz, tt
     - Outcome
   * - Miller 0.38 pF, second stage 26.5u/8u
     - -9.9 deg at 1.36 MHz
     - 43.5 dB (-40 to 125 C: 43.2 to 43.5 dB)
     - unstable under the loads
   * - Miller 0.66 pF, second stage 3.3u/1u, 1 pF from vref_core to node b
     - 50.6 to 53.6 deg
     - 40.3 to 40.6 dB
     - rings, sampled VREF off by 0.16 mV, operating point fails at -40 C
   * - Miller 1.5 pF, second stage 26.5u/8u
     - 73.5 deg at 451 kHz
     - 33.0 dB (slow_cold 34.5 dB)
     - kept; the row stays open

Meeting rejection, margin and settling together needs a change of the error
amplifier, for example a second stage whose output is referred to vdd so that ``pg``
follows the supply, or less gate area on ``pg`` so that its pole moves up.

Start-up testbench stalls
-------------------------

With ``reltol=1e-3`` the start-up transients stopped with ``timestep too small`` at
node ``da`` after 16 to 51 us and at the npn devices just after the zero-current
state's 100 ns ramp. The testbench now runs at the project's ``reltol=1e-4``.

Start-up judged on a railed state
---------------------------------

The settling measure compared each sample with the last one of its window and refused
a case only when its outputs ended below 1.0 V (VREF) or 0.3 V (VPTAT). A starved macro
holds both outputs steady near the rail, so it read as settled: with the start-up's
pull-down removed, the zero-current cases at 125 C sat at 2.6 to 2.8 V and read 0.5 us,
and two of the six runs of the planted fault passed (``signoff sim``, start-up offset
testbench on a patched copy). A case now counts as settled only when its final VREF lies
in the function window (1.08 to 1.32 V), its final VPTAT lies within 5% of
0.688 V x (T + 273.15)/300.15, and its last three samples of each output agree within
0.05%. Otherwise it reads 999 us. The start-up offset testbench allows VPTAT 8% off,
because the 1.2 mV of input offset it applies moves VPTAT by about 4% at -40 C by itself.
Each testbench prints its temperature, and the post script fails without it. The fault
now reads 999 us in all six runs.

Start-up testbench run time
---------------------------

A start-up run took about 6 minutes of one core and a start-up offset run about 2
minutes (``signoff sim``, extracted core, at a load of 6 to 8 cores). Both testbenches now
use KLU and a 10 ns step ceiling. The supply dip at 25 us left the ramp case, because no
row reads the recovery. The ramp is sampled to 26 us and the zero-current start to
20 us, about 8 us after the slowest start of each, so that the last samples can show a
still output (VPTAT settles with a time constant of about 1.7 us). A start-up run now
takes 2.3 to 2.6 minutes and a start-up offset run about 35 s, and every settling time
came out the same.

Operating point away from tt
----------------------------

The hand-written hints solved the operating point at tt from -40 to 125 C but not
under mismatch, where 16 of 30 offset samples failed and two landed in wrong states.
The hints are now generated from a solved operating point by ``make nodeset`` (335
nets of the project's own subcircuits, nets in the upper half referred to vdd), and
all 30 offset samples at N = 16 solve. At slow_cold (-15 and 27 C) and at fast_hot
(-40 C) the operating point of the whole macro still fails (the first whole sign-off
run), and in the runs that do solve the r3_cmc resistors of the core report terminal
voltages beyond their ``vmax`` during the iterations. The reading testbench therefore
powers the macro up at each temperature (5 us ramp, 25 us transient), which needs no
operating point. At tt it gives the same outputs as the operating-point start to
0.02 mV. The psrr and loops testbenches need the operating point for their ac runs
and stay open at the corners where it fails.

Hints from each corner's own state
----------------------------------

The tt hints were 0.09 V off at ``pg`` for slow_cold and 0.19 V off for fast_hot, so
the ac runs at -40 C of both corners did not solve, and tt at -40 C and slow_cold at
27 C solved only through ngspice's silent transient fallback. ``make nodeset`` now
powers the macro up at each corner and at -40, 27 and 125 C (``benches/block/power_up.sp``,
29.45 us) and writes the state at the end as hints. The hint file picks the corner by
its supply (``.if``) and the temperature by the parameter ``hint_t``, which every
testbench sets to its own temperature before a ``reset``. With these hints the psrr
run at slow_cold -40 C and the loops run at fast_hot -40 C solved by plain Newton
(``signoff sim``, schematic). Every testbench that starts from the operating point now
fails when its log shows stepping, the transient fallback or a hint on a net that does
not exist (``filtemp/post.py``).

Hints lost on the extracted core
--------------------------------

Magic names the inner nets of the core's rppd strings after their positions, so 224
hints named nets that the extracted netlist does not have. With those hints left out,
the reading at tt 125 C and the supply run at tt 125 C solved their operating point
only through source stepping (``signoff sim``, extracted core). ``layout/extracted.py``
now walks each string from its top and gives its inner nets the schematic's names,
so every hint reaches its net on both netlists.

Reading testbench run time
--------------------------

The power-up at every temperature took 14 minutes a corner in one thread, and at
slow_cold VPTAT still rose by 0.16 to 0.20 mV through the averaging window. With the
corner's own hints the reading then started each temperature from -40 to 75 C at its
operating point, which is also the quiet state that the end-of-track errors are
compared with, ran 12 us and averaged periods 4 to 11. At 100 and 125 C the operating
point did not solve, so those two temperatures powered the macro up over 5 us and
averaged periods 27 to 34, and a corner took 25 to 27 minutes in CI.

Every temperature now starts from its operating point (see "Operating point at 125 C"),
runs 7 us and averages periods 3 to 6. The transient uses KLU and a 10 ns step ceiling,
because without a fourth argument ``tran 2n`` never steps above 2 ns in the flat phases.
Both decks ran side by side at tt on one machine, each in one thread (``signoff sim``,
extracted core, commit c78af05 against the working tree):

.. list-table::
   :header-rows: 1

   * - Figure
     - Old deck
     - New deck
   * - Time, wall (CPU)
     - 968 s (960 s)
     - 196 s (187 s), ratio 0.20
   * - trimmed error, VREF box, VREF at 27 C
     - 1.38882 C, 16.5502 ppm/C, 1.17915 V
     - the same to the printed digits
   * - VPTAT at 125 C, departure from PTAT
     - 0.92800 V, 1.6936%
     - 0.92798 V, 1.6910%
   * - settle_vref, settle_vptat
     - 0.041, 0.0151 mV
     - 0.0390, 0.0165 mV
   * - kick_vref_core, kick_ptat_core
     - 0.028, 0.0066 mV
     - 0.0229, 0.0071 mV

From -40 to 75 C every figure agrees within 1 uV, so the shorter window and the step
ceiling moved nothing. The worst settling figures moved because 100 and 125 C now start
from the operating point too. The old deck compared those samples with the end of the
reset phase before each one, read to 10 uV, and the power-up's VPTAT had not quite
settled at 125 C (20 uV). The new figures at 100 and 125 C continue the trend of the
lower temperatures.

End-of-track error through nbias
--------------------------------

Against the quiet state, the sampled VREF missed by 146 uV at tt 27 C, and vref_core
sat 73 uV low at every end of track (``benches/block/end_of_track.sp``, schematic).
The buffers' output sinks and the scaler hang on nbias, and each track edge kicked
the line through their gate-drain capacitance into the core loop's bias. A 10 pF
cap_cmim on nbias brought the sampled VREF to 19 uV and vref_core to 28 uV at tt.
At slow_cold -40 C the VREF buffer itself then remained 210 uV short of its input at
the sampling instant (see the entry on the output buffer).

Collector tracks against the emitter pad
----------------------------------------

The first DRC run of a 4 x 4 npn13G2 array reported five M2.b errors between the
collector tracks and the emitters. The track had been spaced from the emitter's pin,
which is 1.49 um wide, but the Metal2 pad under it is 1.85 um wide. The tracks now
run 1.4 and 2.1 um right of the cell's centre, 0.275 um clear of the pad, which
meets the 0.24 um space beside a wide line.

NWell ties inside ThickGateOx
-----------------------------

The first DRC run of the input pair reported NW.e1 on all four sides of its tie ring.
Inside ThickGateOx the NWell must enclose an N+ tie by 0.62 um, not the 0.24 um of a
thin-oxide well. The NWell and the ThickGateOx now reach 0.7 um beyond the ring.
The same run showed M1.b at each dummy gate, whose Metal1 stopped 0.15 um short of
the outer strip that ties it to tail. The outer strips' Metal1 now runs down to the
gate contacts.

Drops crowding the bus channel
------------------------------

The first DRC run of the whole core reported M2.b in the bus channel, where a
resistor end and a substrate drop of the npn array came down 0.1 um apart. A first
shift of the array by 1.25 um to the left laid two Via2 columns over each other
(V2.a) and brought a collector track 0.1 um from R1b's end. The array's first column
now sits at x = 8.4 um, which keeps every drop of the array at least 1.5 um from
every resistor drop.


Output buffer short of the sampling instant
-------------------------------------------

At slow_cold the sampled VREF ended the track phase 0.25 mV below its quiet value,
while ``vref_scaled`` was only 38 uV low (end-of-track probe of the whole macro,
``benches/block/end_of_track.sp``). The buffer slewed and overshot for about 200 ns
after the track edge and then settled as one exponential with a time constant of
about 70 ns. A 1 mV input step on the buffer alone, with 4 pF on its output, decayed
at the same rate down to 1 uV, so no slow doublet was involved. The tail was the
closed loop's own pole, because the loop crossed over at only 1.6 MHz at slow_cold
(loop testbench, ``benches/block/buffer_loop.sp``).

The crossover was raised to 2.9 MHz at slow_cold:

- The tail went from two to four reference units, and the fold sinks to three sink
  units.
- The pair went to 8u/4u, which keeps I_tail/gm at 0.22 V at -40 C with less gate on
  the core nodes. At 10u/4u it was 0.204 V.
- The folding cascodes went to 1.3 um, so that they stay at the density of their gate
  diode.
- The output device went to 48u/0.5u, which cuts its gate on stage1 to a quarter
  and lifts the second pole.

A Miller capacitor of 0.3 pF was tried first and was dropped. It left 41 deg of
phase margin at slow_cold and 33 deg at fast_hot, because the output device's gate
is about as large as the Miller capacitor and the second pole fell with it.

.. list-table:: End of track against the quiet value, whole macro
   :header-rows: 1

   * - Case
     - VREF before
     - VREF after
     - VPTAT before
     - VPTAT after
   * - slow_cold, -40 C
     - -254 uV
     - +7 uV
     - +59 uV
     - +16 uV
   * - tt, 27 C
     - -19 uV
     - +6 uV
     - +45 uV
     - +16 uV
   * - fast_hot, 125 C
     - -37 uV
     - -4 uV
     - +51 uV
     - +18 uV
   * - slow_cold process at 125 C
     - not solved
     - +38 uV
     - not solved
     - +48 uV
   * - fast_hot process at -40 C
     - -17 uV
     - +2 uV
     - +35 uV
     - +13 uV

Before the change, the operating point of the slow_cold case at 125 C fell back to a
transient start, so its quiet value was not a settled state. After it, that case
solves by source stepping. Most of its VPTAT figure (+32 uV) is ptat_core itself. The
phase margin is at least 69 deg at every corner from -40 to 125 C, and the macro draws
112.5 uA at tt (107.7 uA before).

Folded error amplifier
----------------------

The Miller network of the first amplifier held ``pg`` to the ground-referenced node
``db``, so supply ripple landed on the pass device's Vsg above about 0.5 kHz. The
amplifier now folds the pair's current through NMOS sinks and cascodes up to a PMOS
mirror, and its second stage is a PMOS from vdd into ``pg``. The Miller capacitor
across that PMOS makes it look like a diode from vdd at high frequency, so ``pg``
follows the supply. At tt 27 C the rejection of VREF at 10 kHz went from 35.0 dB to
50.8 dB and that of ``vref_core`` from 37.5 dB to 78.3 dB (psrr testbench, 50.6 and
79.8 dB at 125 C). The core loop crosses over at 0.46 MHz with 58.6 deg of margin at
27 and 125 C (loop testbench). The faults met on the way are listed below.

Cascode gate in series with the sink reference
----------------------------------------------

The first cut took the cascode gate from the top of an rppd string above the sink
reference diode, all in one quarter-unit branch. When the start-up pulse held ``pg``
low, the drop on the string grew with the current until the branch's PMOS left
saturation, the sinks fell below half the tail current, and the folded stage saturated
with ``na`` low. The driver then pulled ``pg`` to about vdd - 0.7 V, the core
collapsed and the start-up fired again, every 2 to 3 us (power-up transient of the
core loop, tt -40 C). The cascode gate now has its own eighth-unit branch.

Slow sink line at start-up
--------------------------

With the sinks at L = 20 um for offset, the sink line carried about 1900 um2 of NMOS
gate, which the 1 uA reference took several microseconds to charge. During that time
the sinks sat at 0.1 to 0.2 V of gate while the tail already ran at full current, the
first stage saturated as above, and the macro never left the start-up cycle at
tt -40 C (power-up transient of the core loop, 300 us). The sinks are now at
L = 8 um with 170 um2 on the line, and the core settles within 20 us of the ramp. The
price is offset: the sinks' share rises to about 1.5 times that of the former mirror
load (see "Fold sinks and the reading offset" for the sinks as drawn now).

Operating point of the folded amplifier
---------------------------------------

The hints of the seed file (``da`` and ``db`` at 0.75 V, no hints on the new nets)
left gmin and source stepping stalled at tt 27 C, so ``make nodeset`` failed. The
operating-point testbench now also hints the amplifier, mirror, scaler and buffer nets.
With the hints generated at 27 C, the psrr and loop testbenches still fail to solve at
tt -40 C, while the old amplifier solved them by source stepping. They solve at 27 and
125 C. The core loop testbench solves at every temperature and crossing, and the
power-up transients of the whole macro settle at -40 C.

Driver overshoot after the start-up pulse
-----------------------------------------

The start-up pulse drags ``na`` down with ``pg`` through the Miller capacitor, so on
release the PMOS driver is fully on. It threw ``pg`` far past the working point, the
core collapsed and the start-up fired again, two to three times before the loop caught
(power-up transient of the core loop, 14 us at tt 27 C). In the reading testbench the
core was still settling in the sampling window from -40 to 50 C, and the trimmed error
read 4.13 C. A two-unit PMOS gated by ``pg`` now sits in series with the driver. It
runs in triode at the working point (37 mV at tt 27 C) and caps the pull-up at the
current that the core already carries, so ``pg`` can no longer be thrown into the
collapsed state. One start-up pulse suffices, the core settles within 12 us, and the
trimmed error is 1.66 C. The source resistance costs the core loop 11 deg of margin.

Cascode line headroom
---------------------

At ss 3.0 V 125 C the cascode-line sink ``xmbs`` sat 3 mV from triode, because ``pc``
is one PTAT rppd drop plus one body-biased Vsg below vdd (core loop testbench,
slow_cold). The rppd string went from 32 to 28 segments. ``xmbs`` now has 0.19 V of
margin there and the mirror device keeps 0.19 V at -40 C, where the PTAT drop is
smallest.

Start-up released a starved core
--------------------------------

With the folded amplifier and 10 pF on nbias, the power-up at slow_cold -40 C ended
with vref_core at 0.42 V, ptat_core at 0 V and both outputs railed near 2.3 V
(``make nodeset``, schematic). nbias charged slowly, so the cascode line pc stayed
near vdd (2.75 V) and the mirror's cascodes cut the core off, while the start-up's
sense copy, which had no cascode, still carried a quarter of its normal current and
released the pull-down. The sense copy now has its own cascode on pc, so it conducts
only when the core's branches can, and the same power-up reaches vref_core = 1.050 V.
A second try took the cascode out and cut the reservoir to 2 pF: the power-up from
``make nodeset`` then worked, but in the startup testbench the outputs stayed railed
until 19 us after a 10 us ramp at slow_cold -40 C and had not settled at the end of
the ramp window (``signoff run``, extracted core), so the cascode and the 10 pF
returned.

Block testbenches at the crossings
----------------------------------

``make crossings`` runs each block's shortest testbench at slow and cold (ss, 3.0 V,
-40 C), slow and hot at low supply (ss, 3.0 V, 125 C), fast and hot at low supply
(ff, 3.0 V, 125 C), and with MOS and passives at opposite corners (ss MOS with bcs
passives and hbt at 3.0 V and -40 C, ff MOS with wcs passives and hbt at 3.0 V and
125 C). The table holds the figures of the run on the schematic after the folded
amplifier and the faster buffer were merged, with 10 pF on nbias. The block
testbenches carry no nbias reservoir of the top level. The core loop testbench sweeps -40, 27 and 125 C
itself, so its two ss 3.0 V rows are one run. Every run completed. The crossings were
not run again after the fold sinks went to L = 16 um, so the amplifier's margins below
are those of the 8 um sinks.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Core loop, least Vds - Vdsat (V)
     - Scaler, margin (deg) and kick residual (mV)
     - Buffers, end-of-track error VREF / VPTAT (mV)
     - Start-up, release / re-engage (uA)
   * - ss, 3.0 V, -40 C
     - 0.161 (fold sink), 0.186 (cascode-line sink), 0.194 (pass)
     - 71.3, 0.068
     - 0.021 / 0.019
     - 0.331 / 0.217
   * - ss, 3.0 V, 125 C
     - as above
     - 64.8, 0.670
     - 0.013 / 0.013
     - 0.503 / 0.214
   * - ff, 3.0 V, 125 C
     - 0.160 (fold sink), 0.186 (pass), 0.196 (pair)
     - 48.9, 3.137
     - 0.042 / 0.043
     - 0.616 / 0.259
   * - ss MOS, bcs passives, 3.0 V, -40 C
     - 0.147 (cascode-line sink), 0.158 (fold sink), 0.175 (pass)
     - 54.6, 0.128
     - 0.017 / 0.018
     - 0.402 / 0.246
   * - ff MOS, wcs passives, 3.0 V, 125 C
     - 0.163 (fold sink), 0.205 (pass), 0.217 (pair)
     - 64.9, 0.690
     - 0.039 / 0.038
     - 0.506 / 0.234

Every device of the core loop keeps at least 0.1 V of Vds - Vdsat at every crossing.
The scaler's kick residual at 125 C and 3.0 V reads high because its testbench picks
the stand-in nbias current from the supply alone, so at 3.0 V and 125 C it runs the
scaler at the slow and cold current (1.8 uA instead of about 3.3 uA). In the macro the
scaler is biased from the core, and the project's headroom row holds the slow corner
at 125 C (ss, 3.0 V) on the whole macro. A testbench that picks the bias from both
supply and temperature has not been written, so the scaler's kick at ff, 3.0 V and
125 C with its real bias is not measured. ``make crossings`` now also covers the two
crossed corners of "Crossed corners" (ff MOS with a bcs npn13G2 and wcs passives at 3.6 V
and 125 C, ss MOS with a wcs npn13G2 and bcs passives at 3.0 V and -40 C); the block
testbenches have not been run there, and the table predates them.

Fold sinks and the reading offset
---------------------------------

The offset row read 2.59 C on the sign-off's own draw, but 2.83, 3.12 and 2.72 C on
seeds 11, 12 and 13, or 2.86 C over those 90 samples (``signoff sim``, offset at tt,
extracted core). A 1 mV threshold shift on each MOS device in turn, weighted by the
kit's mismatch, put 1.7 C of the spread in the two fold sinks of the error amplifier
(77 um2 each at L = 8 um), more than any other block. The sinks now run at L = 16 um
with 166 um2 each, which lowers their gm/ID from 6.2 to 4.8 and their threshold spread
from 0.80 to 0.54 mV, so together they give 0.9 C. The same three seeds then read 2.43,
2.60 and 2.08 C, 2.36 C over the 90 samples. The per-sample readings before and after
correlate at 0.97, because the change keeps the device count and order and so every
other device draws the same mismatch.

The sink line now carries 420 um2 of gate, so its reference went from a quarter to half
a mirror unit (1.3 uA more at tt 27 C, 117.3 uA for the macro). With 640 um2 of 20 um
sinks on half a unit, the tail's current reached ``da`` before the sinks could take it
after a start from zero current, and the core stayed off for 8 us instead of 3 us at
tt -40 C. The higher sink Vgs raised ``da``, so the cascode string went from 44 to 35
segments, which leaves the sinks 0.145 V at slow_cold -40 C and the input pair 0.13 V at
ff 3.6 V 125 C (0.19 V before). A longer top mirror was tried and dropped: at 8u/20u the
core loop's margin fell to 26 deg at fast_hot 27 C, and at 3u/16u to 48.5 deg, for at
most 0.02 C less spread.

The design target of 2.2 C is missed by 0.16 C. With no mismatch in the amplifier at
all, 90 samples read 2.27 C, so the rest lies outside it: the threshold shifts put
0.69 C in the VPTAT buffer, 0.66 C in the core's input pair and 0.40 C in the VREF
buffer, and about 2.0 C comes from the npn array, the resistors and current-factor
mismatch. The buffers' input pairs are small (32 um2) so that their gate charge settles
through the core's resistors within the track phase, so cutting their share means a
new balance with the end-of-track rows. The chopped amplifier of the architecture's
later modes removes most of the remaining offset. The specification's limit of 3 C holds
with 0.64 C of margin on the 90 samples.

Operating point at 125 C
------------------------

With the folded amplifier and the extracted core, the operating point at tt 125 C and
at slow_cold 125 C did not solve by Newton from the generated hints, so the psrr, loops
and headroom runs there either stepped or fell back on a transient and were refused
(``signoff run``, extracted core). Three attempts failed:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Outcome
   * - Hints from each corner's own power-up at -40, 27 and 125 C, with the string nets
       named on the extracted core
     - ``signoff run``, extracted core
     - -40 and 27 C solve at every corner; tt 125 C steps and then falls back, slow_cold
       125 C needs source stepping
   * - Walk in temperature from 27 C in steps of 25 K, each operating point starting
       from the one before
     - op testbench at tt, slow_cold and fast_hot, schematic
     - tt failed at 100 C, slow_cold stepped at 51 C, fast_hot failed at -40 C
   * - Solver settings: rshunt 1e10 and 1e11, gmin 1e-10, abstol 1e-10 with vntol 1e-5,
       reltol 1e-3
     - op testbench at tt 125 C, schematic
     - every setting still stepped

The cause lies in the starting point, not in the circuit. From the 335 hints, rounded to
five digits, plain Newton falls into a two-step cycle: the internal collector node of
all 144 npn13G2 devices jumps between about -1.0 and +1.45 V while every hinted net
stays within a millivolt of the solution. ngspice holds the hinted nets during its first
iterations, so the devices' internal collector and substrate nodes, which no hint can
reach, take the whole correction, and the limited junction steps of the VBIC model
alternate between two states (the limiting was read in ngspice's VBIC code, the cycle
itself was not traced through it). Started from the full converged state, the same deck
solves in about 20 iterations, and no second solution lies near it.

The macro therefore has no hints any more. ngspice's default dynamic gmin stepping
starts from a matrix shunted by 10 mS on every node, steps the shunt down to the
circuit's own, and ends with plain Newton on the whole circuit (``dynamic_gmin`` in
ngspice's ``cktop.c``), so a log that says "Dynamic gmin stepping completed" holds a
converged Newton solution. From zero volts it reaches the working state of the macro
at every corner from -40 to 125 C in 2 to 6 s (``make integration``, schematic blocks,
and the same decks with the extracted core). Every testbench now keeps ngspice's
default stepping, and its post-processing refuses only the transient fallback and a
state off the working one (vref_core 0.95 to 1.15 V, ptat_core above 0.3 V). The
sampling load needed two hints of its own (see "Hints on the sampling load").

With that route, ``signoff sim`` of psrr, loops and headroom at -40, 27 and 125 C gives
a figure in all nine runs of each at the three corners: 61.7 to 64.6 dB, core loop
55.5 to 62.5 deg, and headroom 0.158 to 0.212 V. Hints on every net of the macro moved
by +1 mV and by -1 mV at 125 C solve by Newton at tt and fast_hot and by gmin stepping
at slow_cold (``make integration``). The offset testbench solves 30 of 30 mismatch samples
at each of the cases of ``make offset-corners`` (see "Reading offset at the slow and fast
corners").

Hints on the sampling load
--------------------------

Without any hint, every operating point of a testbench with the ADC sampling load fell
back on a transient, at tt 27 C too: dynamic gmin, true gmin and source stepping all
failed in the load's non-overlap latch, whose two NOR gates close a loop through their
delay inverters (offset testbench, sample 1 at tt, and the same deck without mismatch).
The macro alone solved in 4 s. Hinting the load's ``reset_mid`` node alone did not help,
while hints on its two switch gates, ``track_gate`` at vdd and ``reset_gate`` at 0 V
(the track phase, which the clock gives at t = 0), let gmin stepping finish at every
corner and mismatch seed tried. Those two hints sit in ``benches/adc_load.sp`` beside
the latch, and the macro's 335 generated hints, their generator and the power-up
testbench behind them are gone.

Reading offset at the slow and fast corners
-------------------------------------------

``make offset-corners`` runs the offset testbench with 30 mismatch samples at slow_cold
and at fast_hot, each at its own corner's temperature, and at 125 C with the tt and
slow_cold corners, on the extracted core with the 16 um fold sinks. The spread of the
untrimmed reading is the figure that the offset row holds at tt 27 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples solved by Newton in the working state
     - Reading spread, 1 sigma
   * - slow_cold, -40 C
     - 30 of 30
     - 2.18 C
   * - fast_hot, 125 C
     - 30 of 30
     - 2.21 C
   * - tt, 125 C
     - 30 of 30
     - 2.20 C
   * - slow_cold, 125 C
     - 30 of 30
     - 2.20 C

Before the hints were dropped, every sample at fast_hot 125 C needed source stepping and
was refused (see "Operating point at 125 C"). Every operating point above now ends in
Newton, after gmin stepping where plain Newton from zero volts did not converge. These
draws share the sign-off's seeds, not those of "Fold sinks and the reading offset".

Model of the reading
--------------------

``filtemp/model.py`` writes VPTAT and VREF as the core's terms and each stage's gain and
offset (its docstring has the equations), with its terms from three block runs that the
model bench (``filtemp/model_bench.py``, ``benches/model/``) makes at signoff's corner or
sample: the core loop's operating points at -40, 0, 45, 85 and 125 C, the scaler and
buffers driven at those levels and 10 mV above them, and the macro's ``.noise`` at the
run's temperature. Three failures while building it:

- A first fit of dVbe as (kT/q) times a line in T left 19 uV at 85 C and 16 uV at
  125 C on the typical core (``signoff sim``, model at tt). dVbe/(kT/q) rose by 0.00036
  a kelvin up to 85 C and by 0.00039 above it: the npn's collector-substrate leakage,
  which grows as exp(-Eg/kT), pulls it at the hot end. With a term in exp(-Eg/kT)
  (Eg = 1.12 eV) the fit leaves under 0.5 uV at the five points, and the model meets the
  core loop within 7 uV on vref_core and ptat_core.
- The output path's testbench set the temperature before ``reset``, which restores the
  header's temperature, so every operating point of a corner ran at the corner's own
  temperature. At slow_cold the "125 C" points then ran at -40 C with the 125 C levels and
  the scaler's output stood still at 1.1669 V for both inputs. The temperature now comes
  after ``reset``, and the bench refuses a log whose analyses are not at the temperatures
  meant.
- The output path's operating points needed gmin stepping from no hints, and 3 of 30
  mismatch samples fell back on a transient (``signoff sim``, model at tt with 30 samples).
  With the macro's hints for the scaler, the buffers and the sampling loads, all 30 solved
  by Newton. Those hints are gone now, and the sampling load's two gate hints alone let
  all 30 solve (see "Hints on the sampling load").
- Each stage's gain from the 10 mV step is only good to a few 0.1% at the macro's
  reltol of 1e-4: at slow_cold the VPTAT buffer's gain read 1.0039 at 45 C and 1.0000 at
  the other temperatures, with its offset off by the same amount the other way. Fitting
  gain and offset apart over temperature then moved the model's trimmed error at
  slow_cold from 1.98 to 2.04 C (``signoff run``, working tree). Each stage now keeps one
  gain, the mean over the five temperatures, and takes its offset against that gain at
  each temperature, so the model is exact at the block runs' levels: 1.977 C.

The model bench accepts an operating point reached through gmin or source stepping,
because both end in Newton on the whole deck, and it refuses the transient fallback and
any point off the working state (vref_core 0.95 to 1.15 V, ptat_core above 0.3 V), as
every macro testbench now does.

Model against the transistors
-----------------------------

The agreement bench (``filtemp/agreement.py``) compares the model with the reading
testbench's deck at -40, 10, 75 and 125 C, each from its operating point, all at tt with
the extracted core (the release run, agreement at tt):

.. list-table::
   :header-rows: 1

   * - Temperature
     - Transistors
     - Model
     - Difference
   * - -40 C
     - -38.597 C
     - -38.595 C
     - 0.001 C
   * - 10 C
     - 10.210 C
     - 10.216 C
     - 0.006 C
   * - 75 C
     - 75.101 C
     - 75.107 C
     - 0.007 C
   * - 125 C
     - 126.402 C
     - 126.410 C
     - 0.008 C

The worst, 0.008 C, is well within the limit of 0.4 C. Before the output path's
temperature was set after ``reset`` (above), the same comparison gave 0.041 C at 125 C.
In the same release run the model's trimmed error on its 1 C grid is 1.389, 1.981 and
2.147 C at tt, slow_cold and fast_hot, against 1.388, 1.986 and 2.145 C from the reading
testbench. "The release run" in these notes is ``signoff run --release`` of commit 4b1dae7
on 2026-12-26.

Reading noise
-------------

The model's reading noise at tt, 27 C is 0.021 C rms with the correlation of VPTAT and
VREF and 0.036 C without it (``signoff sim``, model at tt). The first transistor
estimate in the plan was 0.028 C, or 0.017 C with the correlation. Of the 51 uV rms of
VPTAT - r VREF, 48 uV lie between 1 Hz and 1 kHz, where the density falls from
20 uV/sqrt(Hz) at 1 Hz to 0.58 uV/sqrt(Hz) at 1 kHz (1/f noise), and 16 uV is the
wideband part folded by the 1 MHz sampling. The model lands 25% above the plan's estimate
with the correlation; the plan left out the folded part and the correlation taken here is
that of the whole macro. Which devices make the 1/f noise was not broken down. The figure
is an estimate: ngspice has no periodic noise analysis, and the sampled load is in
``.noise`` only as its track switch closed onto 4 pF.

These figures predate the 16 um fold sinks. In the release run the reading noise is
0.017, 0.015 and 0.020 C rms at tt, slow_cold and fast_hot; the longer sinks carry less
1/f noise (not broken down further).

Trimmed error over mismatch
---------------------------

The stretch row holds the model's trimmed error of every one of 30 mismatch samples at tt
to 2 C. The samples gave 1.15 to 2.48 C (sigma 0.31 C), and 4 of 30 exceed 2 C
(``signoff sim``, model at tt with 30 samples). The core alone gives about 1.4 C at tt
(curvature of one sign, largest at -40 C), so mismatch has about 0.6 C left. Over the 30
samples the worst error follows Vbe1 most (correlation -0.53 with Vbe1 at 45 C, which
spreads by 1.0 mV and tilts VREF), then the copy gain (0.31, spread 0.18%) and the
amplifier offset (-0.31, spread 0.48 mV); no single term explains it. The row is a
stretch row and stays printed as missed. With the 16 um fold sinks the release run gives
1.19 to 2.18 C, and 1 of 30 samples exceeds 2 C.

Second-order reading
--------------------

Before the curvature stage (see "Crossed corners"), the linear reading left a bowl of
+1.39 C at both ends at tt, the same on every part, because the npn13G2 card's emission
coefficient grows with temperature and VREF itself bows. A fixed curvature term takes it
out: T = A2 r + B2 + C (r - r27)^2, with r27 the typical ratio at 27 C and the one-point
trim still applied to B2. ``make constants``
chooses A2 and C together for the smallest worst error of the typical reading (the
minimax of two coefficients has three points whose errors meet with equal magnitude, and
every such triple is tried), and B2 makes 27 C exact. From the reading testbench on the
extracted core with the mirror and amplifier still schematics (``signoff sim``, reading
at each corner, commit 015cfed), the second-order reading leaves 0.045, 1.046 and
0.738 C at tt, slow_cold and fast_hot, against 1.387, 1.986 and 2.146 C for the linear
one. C is -51.2 C, so the term is at most 0.5 C at the ends of the range. The slow and
fast corners keep about 1 C because their curvature differs from the typical one (the HBT
corner moves the emission coefficient), which a constant fixed at tt cannot follow.

Over the model's 30 mismatch samples at tt (``signoff sim``, model at tt with the drawn
mirror, before the amplifier was drawn) the second-order reading leaves 0.07 to 0.84 C,
against 1.15 to 1.99 C for the linear one. With the amplifier drawn as well, the draw of
the CI run of commit b9d795a gives 0.06 to 1.07 C, against 1.28 to 2.27 C. The project's
rows hold the transistors to 1.2 C at every corner and every sample to 1.5 C; both hold
in the CI run, with the same transistor figures as above.

A trim taken at 25 or 35 C instead of 27 C, with its temperature known, barely moves
either reading, because the curvature term is small near the trim point. In the same
model run the worst error at tt is 1.37 / 1.39 / 1.44 C (linear) and 0.050 / 0.049 /
0.050 C (second order) for a trim at 25 / 27 / 35 C, and the worst of the 30 samples
1.98 / 1.99 / 1.99 C and 0.85 / 0.84 / 0.78 C. An error in the temperature that the
trim is believed to be taken at is a different matter: it adds to every reading in full.
The model bench prints these lines in every run, so the sign-off run records them.

PTAT mirror and error amplifier drawn
-------------------------------------

Both blocks are drawn by short scripts (``layout/mirror.py``, ``layout/error_amp.py``)
on the layers and primitives of ``layout/shapes.py``, and each has its own analog
configuration with DRC, LVS, one row and a layout fault. The mirror places dummy, pass,
copy, pass, dummy in one row (54.8 x 99.4 um), so the copy sits at the centroid of the
pass pair, with the cascodes in the same order below and the three rppd source strings
in the same order above. The amplifier (127.8 x 153.7 um) puts the fold sinks in an
A B B A row with dummies beside the sink reference, the top mirror in A B B A with
dummies, the folding cascodes side by side, and the 157 rppd units of its eight strings
in two rows under the Miller capacitor.

Each bent rppd of the schematics (``b`` bends of segment length ``l``) is drawn as
``b + 1`` straight units in series. LVS merges them and compares no resistor body, and
the extracted netlist simulates them as drawn, without the model's bend terms: about 2%
less body than the schematic. The degeneration and bias strings set no ratio that the
reading depends on, and the readings on the three extracted blocks agree with those on
the extracted core alone within 0.0001 C at every corner (``signoff sim``, reading at
each corner).

``layout/extracted.py`` names every MOS of a drawn block after its schematic device. It
matches model, gate, channel ends, bulk and length, joins the parallel fingers into one
instance of the summed width and finger count, and adds up the junction areas, oriented
as the schematic draws the device. A testbench can then read or alter a device by its
schematic name on the extracted netlist, and the mismatch draws one threshold for the
device as it does on the schematic. The input pair in the core is named the same way,
so the headroom testbench now reads it: at 0.139 V (fast_hot 125 C) it is the least
margin of the 30 listed devices. Shorted NMOS dummies were kept in the first netlist of
the amplifier, because only PMOS dummies were looked for, and the naming refused them;
both kinds are dropped now.

``make constants`` on the reading of the three extracted blocks at tt gives the same
constants to their last committed digit, so ``filtemp/constants.json`` did not change when
the blocks were drawn.

The block rows: the copy current against half the pass current differs by 1.3e-5 to
6.6e-5 % on the schematic and the extracted mirror (limit 1%, a missing source segment
moves it by 14%), and the systematic offset between the core's nodes a and b is 6.6 to
34.6 uV with the extracted amplifier (limit 70 uV, twice the schematic's worst).

Separate fingers of the second-stage driver
-------------------------------------------

The amplifier's driver xm2 (40u/2u, ng = 4) was first drawn as four separate 10 um
fingers, which Magic extracts as four devices. The core loop with that netlist found no
operating point from zero volts at slow_cold: dynamic gmin stepping, true gmin stepping,
source stepping and the transient fallback all failed, while tt and fast_hot solved
(``signoff sim``, the amplifier's row). The schematic solves, and so does the schematic
with every rppd split into straight units. Splitting xm2 alone into two or four devices
breaks it, and the same extraction with the fingers joined back into one ``ng = 4``
instance solves. The cause inside the solver was not traced. xm2 is drawn as one finger
of 40 um, and the extracted netlists of every drawn block now join parallel fingers into
one instance, so a later drawing that splits a device does not meet the same failure.

Reading offset after drawing
----------------------------

Drawing the mirror and the amplifier reorders the fixed-seed draws, because the
extracted netlists list their devices in another order. On seeds 11, 12 and 13 the
offset reads 2.33, 2.50 and 2.13 C, or 2.31 C over the 90 samples (``make
offset-seeds`` on commit 8c12499 with the three blocks extracted), against 2.36 C on
the same seeds before. The difference is within the spread of a fresh draw; the design
target of 2.2 C is still missed by 0.11 C and the specification's 3 C holds.

Model-moving fault
------------------

The planted fault that drew the PTAT copy at the cascode's length patched the mirror's
schematic. With the mirror drawn, every row simulates its extracted netlist, so the
patch reached nothing. A patch of the layout script would have to keep the drawing
legal and extract again in the copy. The fault now enters the top unit of the scaler's
divider with eight segments in place of four, a slip in a block that stays a schematic:
the scaler's gain goes from 1.125 to 1.25, and the model's trimmed error must leave its
3 C row at every corner.

Operating envelope
------------------

``make envelope JOBS=8`` on commit 3efc7e3 (2026-12-27, 32 runs in 27 minutes, the three
drawn blocks extracted and the rest schematics) gives the datasheet's envelope, kept in
``doc/envelope.json`` with the command, commit and date of every run. One run gave no
figure: at tt with vdd at 3.6 V the reading testbench found no operating point at -40 C
("Operating point at 3.6 V and -40 C" below), so the datasheet gives no supply
sensitivity at tt. The untrimmed reading moves by -0.025 and -0.034 C per volt of supply
from 3.0 to 3.6 V at slow_cold and fast_hot, worst at -40 C in both, so a supply error of
0.1 V costs under 0.004 C.

The sampling edges were found at slow_cold, where the buffers are slowest, and then held
at tt and fast_hot. The end-of-track error of VREF sets both: a 7 pF capacitor still
holds with 500 ns of track (0.067 mV against 0.1 mV), 8 pF misses (0.11 mV), and 375 ns
of track still holds with 4 pF (0.063 mV), 350 ns misses (0.11 mV). The two edges do
not hold together: 7 pF with 375 ns misses (0.11 mV), so the datasheet gives each with
the other at its nominal value. The trimmed error and the box coefficient hardly move
across the grid (0.866 to 0.937 C, 13.4 to 17.2 ppm/C at slow_cold, the largest at
250 ns), because the reading averages a settled end of track.

Each buffer keeps 45 deg of phase margin with at most 12 pF on its output between
samples at fast_hot (17 pF at tt, 20 pF at slow_cold), and 10 pF beside the sampling
capacitor during track at fast_hot (12 pF at tt, 17 pF at slow_cold). The output
impedance is about 2 to 3 ohm at 1 kHz and rises with frequency as the loop gain falls,
to about 0.8 to 1.4 kohm at 1 MHz. The blocks' currents add up to the supply
testbench's figure: 124.0 uA at tt, of which 41.8 uA in the core loop (amplifier and
mirror), 7.5 uA in the scaler, 37.6 and 34.3 uA in the two buffers and 1.7 uA in the
enable block. The start-up draws only 1.2 uA once the core runs, because its sense
current is drawn through the amplifier.

Operating point at 3.6 V and -40 C
----------------------------------

In ``make envelope`` on 3efc7e3 the reading testbench at tt with vdd at 3.6 V found no
operating point at -40 C: dynamic gmin stepping, true gmin stepping and source stepping
all failed, and ngspice fell back on its transient operating point, which the project
never counts. Its seven other temperatures, and -40 C at 3.0 V, solved by dynamic gmin
stepping; the envelope of 1358d42, before K = 59/8 and the curvature stage, had no failed
run. The run's own deck cut to the one operating point at -40 C fails the same way at
3.6 V, and solves by dynamic gmin stepping at 3.3 V, at 3.0 V, and at 3.6 V with the
curvature stage taken out. The top-level deck of ``make integration`` (ngspice's
defaults, a 4 pF capacitor on each output, the routed ready logic) solves the case by
gmin stepping at tt, ss and ff, all at 3.6 V and -40 C. So the stage leaves the working
state with no route from zero volts under the reading testbench's options (Gear, reltol
of 1e-4) and ADC load at that one supply and temperature; why was not found. The fix is
open: ``signoff/pending`` lists the case, and the datasheet says so where it tells an SoC
team to check every operating point.

Power-down and ready
--------------------

The macro now has an enable input and a ready output. en reaches run through the enable
block's up-shifter with no register, so a DC operating point with en high is the running
macro whatever the ready logic's registers hold. While run is low, the enable block holds
pg and pc at vdd, nbias at vss and both outputs at vss, the start-up's pull-down, bleed and
good comparator are off, and each buffer's ``stage1`` is held at vdd. The start-up's good
comparison (a PMOS pair on tap 6 of its rppd string, which carries 5/11 of the drop, against
an 8:1 mirror) and the enable block's supply monitor (4.6 Mohm of rhigh against vref_core)
together give good, which the ready logic passes through two flops and a count of 16 clk
periods.

Block runs of the start-up alone (``benches/block/startup.sp``, schematic, at tt 27 C and
at the three processes at -40 and 125 C) put good's falling threshold at 60.1 to 67.9% of
the running sense current and its rising one at 63.8 to 71.4%, so a dip that halves the
core current clears it at every corner. Over 30 mismatch samples at each of those points
the falling threshold stayed at 57.6% or above and the rising one at 76.3% or below. good
falls 0.15 to 0.38 us after the sense current steps to 40% of its running value. The
comparator adds 0.65 to 1.79 uA while running, and the release and re-engage thresholds of
the pull-down are unchanged within 0.15%. The enable block alone (``benches/enable.sp``,
schematic, tt 27 C and slow_cold and fast_hot at -40 and 125 C) trips its supply monitor at
2.829 to 2.830 V falling, with 45 to 48 mV of hysteresis, clears good within 0.12 to
0.24 us, and draws 1.5 to 2.2 uA while running.

The supply monitor's divider first lagged a fast dip: its own capacitance left the tap
94 mV above its share of vdd 0.1 us after a 0.1 us dip to 2.7 V. A 70 fF cap_cmim across
the upper part of the string brings that within 1 mV.

Outputs during a supply ramp with en low
----------------------------------------

With en low, both outputs rose to 0.30 V during a 10 us vdd ramp (tt 27 C, schematic, a
run of ``benches/ramp.sp`` with the ramp window cut to 20 us), at vdd = 0.58 V, against a
limit of 0.1 V. Below about 0.65 V of supply no MOS of the macro is on: run and runb are
not yet defined, and the output switches see under 0.5 V of gate drive. The outputs then
follow the supply through a capacitive divider, the buffers' output PMOS drains and the
Miller capacitor from ``stage1``, which rises with vdd. A 20 um output switch in place of
1 um made no difference (0.304 V), because its current at 0.49 V of gate drive (about
0.1 uA) is below the displacement current. A resistor needs no gate drive, so each output
now has a rhigh bleeder to vss, and the output switches are 4 um wide. With 300 um of
rhigh (0.9 Mohm) fast_hot still read 0.103 V, where the hot output PMOS leaks at 0.36 V of
supply, and with 200 um (0.6 Mohm) the same run gave 0.083, 0.078 and 0.093 V at tt,
slow_cold and fast_hot.

A first whole sign-off run of the working tree with those bleeders, before any commit,
found the case with dvdd absent worse: 0.43, 0.60 and 0.22 V at tt, slow_cold
and fast_hot. With dvdd up, the shifter's reset input has its full gate drive from the
first millivolts of vdd and sets the latch to run = 0 at once. With dvdd absent, only the
current-starved inverter can clear it, and its 0.3 um by 500 um stack raises its output by
tens of nA, far slower than the ramp. A 0.1 pF cap_cmim from vdd to that output now lifts
it with the supply, the pull-down that it drives is 4u/0.5u in place of 1u/1u, and the
bleeders are 150 um (about 0.45 Mohm). The shortened ramp run then reads 0.092, 0.083 and
0.086 V with dvdd absent and 0.076, 0.071 and 0.082 V with dvdd up, at tt, slow_cold and
fast_hot. The bleeders cost the buffers about 2.6 uA (VREF) and 1.2 to 2.1 uA (VPTAT)
while running.

The capacitor also slows the clear when dvdd falls while the macro runs: at tt 125 C with
vdd at 3.0 V, the starved stack had not lifted it 5 us after dvdd reached 0 V, and run
still read 3 V there. Run falls within 20 us at every corner, so the enable testbench now
reads run 20 us after dvdd is gone. A 25 fF capacitor cleared run within 5 us but left
0.11 to 0.17 V on the outputs with dvdd absent, and a stack of three fingers in place of
five stopped the enable testbench's solver at en's fall at tt -40 C.

The enable testbench itself stopped with "timestep too small" on its dvdd node at en's fall
at slow_cold or tt -40 C, in some runs and not others. It fed en through a behavioural
source that followed dvdd, and held the loads on ideal switches gated by run. en now comes
from a PWL source that falls with dvdd at the end, with 2 ns edges, and the loads are held
by hv NMOS gated by run. All six runs then solve. A wider ``stage1`` hold device (12 um) was also tried, and
made the peak worse (0.128 V at tt), because its gate loads run while the shifter's latch
is still undecided.

Ready logic in ngspice
----------------------

The ready logic runs either as the flow's routed netlist on the kit's standard-cell SPICE
(``build/ctrl/filtemp_ctrl.sp``) or through d_cosim with the RTL compiled by Icarus
(``blocks/ctrl_cosim.sp``). One wake run at slow_cold -40 C was timed with each, side by
side in one run of two simulations at once on the schematic blocks: 339 s with the gate
netlist against 263 s with d_cosim for 45 us simulated, a ratio of 1.29. Both gave ready at
25.00 us, within 1.1 ns of each other, and the same readings. The wake, power-down and ramp
testbenches therefore run the logic through d_cosim, because only its sequence matters
there. The dvdd current row needs the logic's own transistors, so
``benches/logic_current.sp`` runs the gate netlist with the enable block, which holds every
device on dvdd, and ``make integration`` includes the gate netlist as an SoC's top-level
deck would.

The rows of the specification cannot use d_cosim, because their decks run more than one
analysis (an operating point and an ac run, or one transient a temperature), and a second
analysis finds the co-simulated design already run: ngspice warns of mismatched input
counts and the run is void. A clean-clone CI run of commit af1ac4c, with the gate netlist
in every row and clk held low, was stopped after 20 minutes: the reading took 10.0 to
10.8 minutes a corner (3.9 to 4.1 before), the start-up runs 6.9 to 8.7 (about 3), and the
operating point of one offset sample failed even through the transient fallback. The ready
logic draws from dvdd alone, and nothing of it reaches the analog part but the input pin
on good_lv. The top level is therefore ``filtemp`` = ``filtemp_analog`` plus the ready
logic, and the rows of the specification simulate ``filtemp_analog`` with its enable
block and switches, good_lv loaded by 5 fF for that pin.

Icarus inside ngspice can run one compiled design a process: a second instance of the
d_cosim view prints "This VVP simulation has already run and can not be reused", and a
``reset`` after ``alterparam`` hangs. Each testbench therefore holds one macro and runs one
case, and the cases are parameters of the rows (``dvdd_lost``, ``dvdd_absent``, ``dip``).

The gate netlist stopped with "timestep too small" at clk edges when dvdd came through
10 ohm, with or without 10 or 100 pF beside it, and also through 0.01 ohm with a clk that
started high. With 1 ohm of source resistance, clk starting low and ``tran 10n 22u``, the
logic current testbench runs at all three corners. Every testbench now feeds dvdd through
1 ohm, the resistance of a strap of the SoC's core supply to a small macro.

Wake and dips
-------------

At slow_cold -40 C (schematic, the timing run above) good rises 4.4 us after en and good_lv
4.6 us after en, the reading is within 0.1 C of its final value from the end of track at
18.5 us, 12 periods after good_lv, and ready rises at 25.0 us. The first reading after
ready is 0.0012 C from the mean of the last five. N = 16 leaves 6 periods of margin at the slowest corner, and the
reading's error falls by about a factor of two per period there. At tt 27 C ready rises
22.0 us after en.

A dip of vdd to 2.7 V for 5 us, or to 2.0 V for 2 us, at slow_cold -40 C (schematic, with
the macro ready before the dip) clears ready 2.0 periods after the dip starts in both
cases: the supply monitor or the start-up clears good within 0.5 us, and ready falls at
the second clk edge after good_lv. The two ends of track before ready falls are still
flagged ready and read wrong, by -8.0 and +0.5 C in the first dip and by -44 and -85 C in
the second. The reading is within 0.1 C again from the end of track at 40.5 us in both, 4.5 and
7 us after the supply is back, and ready rises again 24 and 22 us after the dip starts. The datasheet tells the SoC to discard a reading
unless ready is still high three clk periods after it, the bound of the dip_ready_fall row.

Supply ramps with the macro running
-----------------------------------

``make ramp-running`` (commit eb6bcf2, 2026-12-27, outside CI, schematic enable block,
start-up, scaler, curvature stage and buffers with the three drawn blocks extracted,
outputs unloaded) ramps vdd from 0 V with en high. During a 10 us ramp VREF peaks at 2.19,
2.12 and 2.33 V and VPTAT at 2.19, 2.12 and 2.33 V at tt, slow_cold and fast_hot, because
both buffers follow the supply until the core has started. During a 100 us ramp the peaks
are 1.25, 1.30 and 1.21 V (VREF) and 0.93, 0.97 and 0.98 V (VPTAT), against final values
of 1.171, 1.175 and 1.164 V (VREF) and 0.688, 0.529 and 0.919 V (VPTAT) at each corner's
own temperature. The datasheet states these peaks and tells the SoC to use readings only
while ready is high. The same runs with dvdd absent read the power-down case again (0.083
to 0.092 V on the outputs during the 10 us ramp).

Operating point of the model's core loop with the good comparator
-------------------------------------------------------------------

In the clean-clone CI run of 88927b1, one of the model bench's 30 mismatch samples at tt
(sample 12) found no operating point of the core loop at 0 C by any route: Newton, dynamic
and true gmin stepping and source stepping all failed, and the run fell back on a transient
and was refused. The start-up's good comparator holds its state through its own
hysteresis, which makes it a latch at DC. The model's core-loop deck now hints good high
and the comparator's gain stage low, the state of a running core, and the same sample then
solves by gmin stepping ending in Newton (run by hand in a copy of that sample's folder).
No other deck needed the hint in that CI run or in the one of 11880b3. The reading offset
was decided again on 90 samples after the curvature stage was added (see "Crossed
corners").

en toggled while starting and while running
-------------------------------------------

A run of the wake testbench with ``toggle=1`` (commit e31cf04, 2026-12-26, outside CI,
``signoff sim signoff/filtemp.toml wake --corner slow_cold --at dip=0 --at toggle=1``, the
three drawn blocks extracted) lets en rise at 2 us, fall for 2 us at 5 us while the core
is still starting, and fall for 2 us again at 32 us. At -40 C ready rose at 31.0 us, fell
with en at 32 us, and rose again 25.0 us after en's last rise, with the first reading after
it 0.0016 C from the settled one. At 125 C en's second fall came before the first count
had ended, and ready rose 25.0 us after en's last rise, with the first reading 0.0021 C off.
Neither toggle left the macro in a stuck state. ``make wake-toggle`` runs the same case at
every corner; the run above narrowed it to slow_cold with ``--at dip=0``.

Crossed corners
---------------

The locked corners move the npn13G2 together with rppd and cap_cmim. Crossed against
them, the reading and VREF missed the specification's limits. The crossed corners'
configuration (``signoff/filtemp_crossings.toml``) runs the reading testbench at ff MOS with
a bcs npn13G2 and wcs passives at 3.6 V, and at ss MOS with a wcs npn13G2 and bcs passives
at 3.0 V. On commit aa63313 with the three drawn blocks extracted (``signoff sim``, reading
at both crossed corners, that commit's constants) the trimmed error at the first was 3.33 C
against 3 C, and the box coefficient at the second 50.8 ppm/C against 40 ppm/C. The other
figure held at each (15.9 ppm/C and 2.55 C). The block testbenches at the crossings above
had moved the npn with the passives, so they never crossed it against rppd.

The branch current is dVbe/R3, so Vbe1 falls with a larger npn13G2 saturation current (1.26
times typical at bcs) and with a higher rppd sheet resistance (1.1 times at wcs), each by
VT ln of its factor. In the locked corners the two shifts partly cancel; crossed, they add,
to -8.6 and +10.7 mV at 27 C by hand (the kit's factors 1.26 and 1.1, and 0.74 and 0.9).
The shift grows as T, so VREF takes a tilt
of about 3 ppm/C for each millivolt, and the ratio's gain moves by the shift over
Vg0 - Vbe1 (about 0.4 V). A one-point offset trim leaves that as an error that grows
towards 125 C, about 0.2 C a millivolt there. The MOS corner moves neither figure by more
than a few hundredths.

Three attempts were run:

- K alone. With R1a and R1b one unit shorter (59 units, K from 7.5 to 7.375) VREF's tilt
  fell at every corner, and the box coefficients at the crossed corners became 36.5 and
  28.2 ppm/C. The trimmed error at the ff crossing rose to 3.51 C, because a flatter VREF
  deepens the linear reading's bow, to 1.54 C at tt (``signoff sim``, reading at the five
  corners, schematic blocks, A fitted again at tt). K moves the box of one crossed corner
  and the error of the other in opposite directions, so it cannot meet both.
- K with a curvature stage of four devices. The bow must shrink so that the crossed
  corners' gain error fits under 3 C. The curvature stage (``blocks/curvature.sp``) takes
  from ptat_core a current that is negligible when cold and grows at the hot end: npn13G2
  with their base on the 4/9 node of the scaler's divider and their emitters on rppd. Below
  a few tens of nA it grows as an exponential, above that about linearly with the falling
  Vbe, which is close to the bow's shape. Its base follows the reference, so a corner with
  a low Vbe draws more of it, where the linear reading reads high. With four devices on
  1.9 Mohm and K at 7.375 the crossed corners read 2.25 and 1.89 C and 36.5 and
  28.3 ppm/C (``signoff sim`` on the working tree, the three drawn blocks extracted, the
  constants made from it). The whole sign-off of that tree then found operating points
  that failed: the reading at fast_hot 50 C and two of the 30 offset samples, where dynamic
  and true gmin stepping, source stepping and the transient fallback all failed. Solved
  alone, the reading's operating point at 50 C ran into NaN in its first Newton. The decks that signoff wrote for the reading at the three
  corners and for the 30 offset samples, solved as operating points only (outside the
  project's testbenches), gave 54 of 54 in the working state without the stage, 51 with
  four devices, 52 with a 100 kohm base resistor, 52 with Re as one bent rppd, and 54 with
  one device on 1.4 Mohm.
- K with a curvature stage of one device on 1.4 Mohm (fifteen units of the scaler's rppd
  unit). Every operating point of the whole sign-off then ended in Newton in the working
  state. The trimmed error became 0.24, 0.87 and 0.95 C at tt, slow_cold and fast_hot
  (1.39, 1.98 and 2.14 C before), the box coefficient 12.0, 13.5 and 20.8 ppm/C, and the
  crossed corners read 2.07 and 1.95 C and 36.5 and 28.2 ppm/C (``signoff run`` of both
  macro configurations on the working tree that was committed with it, the three drawn
  blocks extracted). At tt the stage draws 0.5 nA at 0 C, 9 nA at 45 C and 66 nA at
  125 C, where VPTAT loses 8.9 mV (the model bench's output path). The tap and Re were
  chosen from sweeps of the core loop over temperature at all five corners, run outside
  the project's testbenches.

On the 90 samples of seeds 11 to 13 (``make offset-seeds`` on the committed tree, three
drawn blocks extracted) the reading offset reads 2.53, 2.36 and 2.44 C, or 2.42 C over the
90, against 2.31 C before the enable block and the stage. The stage's devices reorder the
fixed-seed draws, so every later device draws afresh, and a sigma from 90 samples carries
about 7% of its own spread (0.18 C); A also rose by 0.9%. The design target of 2.2 C is
missed by 0.22 C, and the specification's 3 C holds.

The core draws the sixty units of R1a and R1b as before and shorts the last unit of each
with Metal1 over its body, so the interdigitated rows stay whole; LVS drops the shorted
units, as it drops the dummies. The model of the reading takes the stage as a degenerated
junction (``filtemp/model.py``), from its current, base and emitter in the output path's
block runs. Its fitted saturation current leaves up to 5% of the stage's current at those
runs' temperatures, up to 57 uV on ptat_core at 125 C, and the model meets the transistors
within 0.026 C at tt (``signoff sim``, model and agreement at tt, the committed tree). The
model's core-loop runs first carried the stage and the scaler too, and two of the 30
mismatch samples then fell back on the transient operating point at 0 C; the core loop
stands alone again. In the first whole sign-off of this work the loops testbench's runs
took 2.4 to 3.0 minutes beside the other simulations, and three of them were stopped at
its limit of 3 minutes; alone, one takes about 2.1 minutes with this circuit and with that
of aa63313 alike (both at tt 27 C, side by side in one run). The limit is now 5 minutes.
