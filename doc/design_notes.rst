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
