filtemp start-up proof bench

.include $ROOT/blocks/startup.sp

* Pick the corner's sense current from its supply
* Note that a run with --temp keeps the sense current of the corner.
.csparam supply = {vdd}
.csparam sense_corner = {vdd < 3.15 ? 1.4e-6 : (vdd > 3.45 ? 2.9e-6 : 2.0e-6)}
.param ramp = 2m
.csparam ramp = {ramp}

* Hold the supply and pg, drive sense
vsupply vdd 0 {vdd}
vpg pg 0 {vdd-0.3}
isweep 0 sense pwl(0 0 {ramp} 3u {2*ramp} 0)
icorner 0 sense dc 0
xstartup vdd 0 pg sense filtemp_startup

.option method=gear reltol=1e-4
.save v(sense) v(xstartup.kick) i(vpg) i(vsupply)

.control
let pg_weak = supply - 0.3
let pg_normal = supply - 1.3
let mid = supply / 2

* Measure the pull-down with no sense current
echo "run: pull-down at zero sense current, pg at vdd - 0.3 V"
alter vpg dc = $&pg_weak
op
let pulldown_ua = -1e6 * i(vpg)
let kick_dead_v = v(xstartup.kick)
set pulldown_ua = "$&pulldown_ua"
set kick_dead_v = "$&kick_dead_v"

* Sweep the sense current up to 3 uA and back with pg nearly off
echo "run: sense sweep 0 to 3 uA and back, pg at vdd - 0.3 V"
tran 1u 4m 0 1u
meas tran t_release when v(xstartup.kick)=mid fall=1
meas tran t_reengage when v(xstartup.kick)=mid rise=1
let release_ua = 3 * t_release / ramp
let reengage_ua = 3 * (2 * ramp - t_reengage) / ramp
let hysteresis_ua = release_ua - reengage_ua
set release_ua = "$&release_ua"
set reengage_ua = "$&reengage_ua"
set hysteresis_ua = "$&hysteresis_ua"

* Read the supply current just below release and on the switching edges
let supply_draw = -1e6 * i(vsupply)
let t_engaged = 0.9 * t_release
meas tran engaged_current_ua find supply_draw at=$&t_engaged
meas tran peak_current_ua max supply_draw
set engaged_current_ua = "$&engaged_current_ua"
set peak_current_ua = "$&peak_current_ua"

* Repeat the sweep with pg at its normal level
echo "run: sense sweep 0 to 3 uA and back, pg at vdd - 1.3 V"
alter vpg dc = $&pg_normal
tran 1u 4m 0 1u
meas tran t_release when v(xstartup.kick)=mid fall=1
meas tran t_reengage when v(xstartup.kick)=mid rise=1
let release_normal_ua = 3 * t_release / ramp
let reengage_normal_ua = 3 * (2 * ramp - t_reengage) / ramp
set release_normal_ua = "$&release_normal_ua"
set reengage_normal_ua = "$&reengage_normal_ua"

* Measure the released block at the corner sense current
echo "run: released at the corner sense current, pg at vdd - 1.3 V"
alter icorner dc = $&sense_corner
op
let sense_ua = 1e6 * sense_corner
let leakage_na = -1e9 * i(vpg)
let sense_v = v(sense)
let sense_headroom_v = supply - v(sense)
let kick_released_mv = 1e3 * v(xstartup.kick)
let own_current_ua = -1e6 * i(vsupply)
let total_current_ua = own_current_ua + sense_ua

* Print the figures
echo "release_ua = $release_ua"
echo "reengage_ua = $reengage_ua"
echo "hysteresis_ua = $hysteresis_ua"
echo "release_normal_ua = $release_normal_ua"
echo "reengage_normal_ua = $reengage_normal_ua"
echo "pulldown_ua = $pulldown_ua"
echo "kick_dead_v = $kick_dead_v"
echo "sense_ua = $&sense_ua"
echo "leakage_na = $&leakage_na"
echo "sense_v = $&sense_v"
echo "sense_headroom_v = $&sense_headroom_v"
echo "kick_released_mv = $&kick_released_mv"
echo "own_current_ua = $&own_current_ua"
echo "total_current_ua = $&total_current_ua"
echo "engaged_current_ua = $engaged_current_ua"
echo "peak_current_ua = $peak_current_ua"
.endc

.end
