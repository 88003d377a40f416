Design notes
============

Each design failure met while building the first whole circuit, with its cause and
fix. Figures name the run that showed them; every run here is on the schematic.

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
---------------------------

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
load, so the offset run must be repeated.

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
