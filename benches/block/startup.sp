filtemp start-up proof bench

.include $ROOT/blocks/startup.sp

* Pick the running sense current from the supply
* Each line holds the corner's running values at -40, 27 and 125 C, and the control section
* interpolates them at the run's temperature, so a run with --temp reads its own value. Note
* that a crossing corner is read by its supply alone.
.csparam supply = {vdd}
.csparam running_cold = {vdd < 3.15 ? 1.46e-6 : (vdd > 3.45 ? 1.78e-6 : 1.60e-6)}
.csparam running_room = {vdd < 3.15 ? 1.89e-6 : (vdd > 3.45 ? 2.29e-6 : 2.07e-6)}
.csparam running_hot = {vdd < 3.15 ? 2.50e-6 : (vdd > 3.45 ? 3.04e-6 : 2.75e-6)}
.param ramp = 2m
.csparam ramp = {ramp}

* Hold the supply and pg, drive sense, run and runb
vsupply vdd 0 {vdd}
vpg pg 0 {vdd-0.3}
isweep 0 sense pwl(0 0 {ramp} 3u {2*ramp} 0)
icorner 0 sense dc 0
istep 0 sense pwl(0 0 1 0)
vrun run 0 pwl(0 {vdd} 1 {vdd})
vrunb runb 0 pwl(0 0 1 0)
xstartup vdd 0 pg sense run runb good filtemp_startup
cgood good 0 20f
btemp celsius 0 v=temper

* Tighten trtol to 1, because at the default the release and good edges stopped some
* mismatch samples with "timestep too small".
.option method=gear reltol=1e-4 trtol=1
.save v(sense) v(xstartup.kick) v(good) v(celsius) i(vpg) i(vsupply)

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
let good_dead_v = v(good)
set pulldown_ua = "$&pulldown_ua"
set kick_dead_v = "$&kick_dead_v"
set good_dead_v = "$&good_dead_v"

* Interpolate the running sense current at the run's temperature
let celsius = v(celsius)
let cold_side = celsius lt 27
let running = cold_side * (running_cold + (running_room - running_cold) * (celsius + 40) / 67)
let running = running + (1 - cold_side) * (running_room + (running_hot - running_room) * (celsius - 27) / 98)
let running_ua = 1e6 * running
set celsius = "$&celsius"
set running = "$&running"
set running_ua = "$&running_ua"

* Sweep the sense current up to 3 uA and back with pg nearly off
echo "run: sense sweep 0 to 3 uA and back, pg at vdd - 0.3 V"
tran 1u 4m 0 1u
meas tran t_release when v(xstartup.kick)=mid fall=1
meas tran t_reengage when v(xstartup.kick)=mid rise=1
meas tran t_good_rise when v(good)=mid rise=1
meas tran t_good_fall when v(good)=mid fall=1
let release_ua = 3 * t_release / ramp
let reengage_ua = 3 * (2 * ramp - t_reengage) / ramp
let hysteresis_ua = release_ua - reengage_ua
let good_rise_ua = 3 * t_good_rise / ramp
let good_fall_ua = 3 * (2 * ramp - t_good_fall) / ramp
let good_rise_share = good_rise_ua / $running_ua
let good_fall_share = good_fall_ua / $running_ua
set release_ua = "$&release_ua"
set reengage_ua = "$&reengage_ua"
set hysteresis_ua = "$&hysteresis_ua"
set good_rise_ua = "$&good_rise_ua"
set good_fall_ua = "$&good_fall_ua"
set good_rise_share = "$&good_rise_share"
set good_fall_share = "$&good_fall_share"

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

* Measure the released block at the running sense current
echo "run: released at the running sense current, pg at vdd - 1.3 V"
alter icorner dc = $running
op
let sense_ua = $running_ua
let leakage_na = -1e9 * i(vpg)
let sense_v = v(sense)
let sense_headroom_v = supply - v(sense)
let kick_released_mv = 1e3 * v(xstartup.kick)
let good_released_v = v(good)
let own_current_ua = -1e6 * i(vsupply)
let total_current_ua = own_current_ua + sense_ua
let good_branches = @n.xstartup.xmtail.nsg13_hv_pmos[ids] + @n.xstartup.xmload.nsg13_hv_pmos[ids]
let good_buffers = @n.xstartup.xmbufferp.nsg13_hv_pmos[ids] + @n.xstartup.xmdrivep.nsg13_hv_pmos[ids]
let added_current_ua = 1e6 * (good_branches + good_buffers)
set sense_ua = "$&sense_ua"
set leakage_na = "$&leakage_na"
set sense_v = "$&sense_v"
set sense_headroom_v = "$&sense_headroom_v"
set kick_released_mv = "$&kick_released_mv"
set good_released_v = "$&good_released_v"
set own_current_ua = "$&own_current_ua"
set total_current_ua = "$&total_current_ua"
set added_current_ua = "$&added_current_ua"

* Step sense to 40 % and back, then drop run with pg at vdd
* run falls at 60 us together with sense, and the supply and pg currents are read 100 to
* 150 us later.
echo "run: sense steps to 40 % at 20 us and back at 40 us, run falls at 60 us"
alter icorner dc = 0
alter @isweep[pwl] = [ 0 0 1 0 ]
alter vpg dc = $&supply
let low = 0.4 * $running
alter @istep[pwl] = [ 0 $running 20u $running 20.01u $&low 40u $&low 40.01u $running 60u $running 60.01u 0 ]
alter @vrun[pwl] = [ 0 $&supply 60u $&supply 60.001u 0 ]
alter @vrunb[pwl] = [ 0 0 60u 0 60.001u $&supply ]
tran 10n 210u 0 10n
meas tran t_good_drop when v(good)=mid fall=1 td=20u
meas tran t_good_return when v(good)=mid rise=1 td=40u
let good_fall_us = 1e6 * (t_good_drop - 20u)
let good_rise_us = 1e6 * (t_good_return - 40u)
set good_fall_us = "$&good_fall_us"
set good_rise_us = "$&good_rise_us"
let powerdown_draw = -1e6 * (i(vsupply) + i(vpg))
meas tran powerdown_current_ua avg powerdown_draw from=160u to=210u
meas tran powerdown_peak_ua max powerdown_draw from=160u to=210u
meas tran good_powerdown_v find v(good) at=210u
meas tran kick_powerdown_v find v(xstartup.kick) at=210u
set powerdown_current_ua = "$&powerdown_current_ua"
set powerdown_peak_ua = "$&powerdown_peak_ua"
set good_powerdown_v = "$&good_powerdown_v"
set kick_powerdown_v = "$&kick_powerdown_v"

* Print the figures
echo "release_ua = $release_ua"
echo "reengage_ua = $reengage_ua"
echo "hysteresis_ua = $hysteresis_ua"
echo "release_normal_ua = $release_normal_ua"
echo "reengage_normal_ua = $reengage_normal_ua"
echo "pulldown_ua = $pulldown_ua"
echo "kick_dead_v = $kick_dead_v"
echo "good_dead_v = $good_dead_v"
echo "celsius = $celsius"
echo "running_ua = $running_ua"
echo "sense_ua = $sense_ua"
echo "leakage_na = $leakage_na"
echo "sense_v = $sense_v"
echo "sense_headroom_v = $sense_headroom_v"
echo "kick_released_mv = $kick_released_mv"
echo "good_released_v = $good_released_v"
echo "own_current_ua = $own_current_ua"
echo "total_current_ua = $total_current_ua"
echo "added_current_ua = $added_current_ua"
echo "engaged_current_ua = $engaged_current_ua"
echo "peak_current_ua = $peak_current_ua"
echo "good_rise_ua = $good_rise_ua"
echo "good_fall_ua = $good_fall_ua"
echo "good_rise_share = $good_rise_share"
echo "good_fall_share = $good_fall_share"
echo "good_fall_us = $good_fall_us"
echo "good_rise_us = $good_rise_us"
echo "powerdown_current_ua = $powerdown_current_ua"
echo "powerdown_peak_ua = $powerdown_peak_ua"
echo "good_powerdown_v = $good_powerdown_v"
echo "kick_powerdown_v = $kick_powerdown_v"
.endc

.end
