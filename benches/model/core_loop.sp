filtemp model: operating points of the core loop
* The model bench (filtemp/model_bench.py) runs this deck in its own folder, beside the
* corner's header.spice and cells.spice from signoff. The self-biased loop stands
* alone: the scaler and buffers load vref_core, ptat_core and nbias with gates only, so
* at DC they change nothing here. The curvature stage's current from ptat_core is taken
* in the output path's deck, and the copy's current here gives RL to turn it into volts.
.include header.spice
.include cells.spice

.subckt core_loop vdd vss
xcore vref_core ptat_core tail da db vss filtemp_core
xamp vdd vss tail da db pg pc nbias sense filtemp_amp
xmirror vdd pg pc vref_core copy filtemp_mirror
xstartup vdd vss pg sense vdd vss startup_good filtemp_startup

* Ammeter on the copy's current into ptat_core
vcopy copy ptat_core 0
.ends core_loop

vdd vdd 0 {vdd}
xdut vdd 0 core_loop

* Hint the start-up's good comparator to its running state
* The comparator holds its state through its own hysteresis, a latch in DC. On one mismatch
* sample at tt 0 C every route of the operating point failed from zero volts, and these two
* nets, which define that state, let gmin stepping end in Newton in the working state.
.nodeset v(xdut.startup_good)={vdd} v(xdut.xstartup.level)=0

.control
* wrdata keeps nine digits where echo keeps six; core.txt gets a header and a row a point
set wr_singlescale
set wr_vecnames
set appendwrite
* Five temperatures, none of them 27 C, so that the reading at the trim point is
* interpolated as everywhere else
foreach t -40 0 45 85 125
  reset
  option temp = $t
  op
  let temp_c = $t
  let vref_core = v(xdut.vref_core)
  let ptat_core = v(xdut.ptat_core)
  let a = v(xdut.xcore.a)
  let b = v(xdut.xcore.b)
  let c = v(xdut.xcore.c)
  let nbias = v(xdut.nbias)
  let copy = i(v.xdut.vcopy)
  wrdata core.txt temp_c vref_core ptat_core a b c nbias copy
  echo "core: temp=$t vref_core=$&vref_core ptat_core=$&ptat_core"
end
.endc
.end
