filtemp enable block testbench

.include $ROOT/blocks/enable.sp

* Set the first supply case (alterparam sets each case in turn)
.param supply = 3.6
.param logic = 1.08

* Time the events
.param t_dvdd_up = 20u
.param t_en_up = 40u
.param t_good_up = 50u
.param t_ramp = 80u
.param t_dip = 320u
.param t_en_down = 340u
.param t_en_again = 460u
.param t_dvdd_down = 500u
.param t_stop = 612u
.csparam t_en_up = {t_en_up}
.csparam t_good_up = {t_good_up}
.csparam t_ramp = {t_ramp}
.csparam t_dip = {t_dip}
.csparam t_en_down = {t_en_down}
.csparam t_en_again = {t_en_again}
.csparam t_dvdd_down = {t_dvdd_down}
.csparam t_stop = {t_stop}

* Ramp vdd up, then down to 2.6 V and back slowly, then dip it to 2.7 V
vsupply vdd 0 pwl(0 0 10u {supply}
+ {t_ramp} {supply} {t_ramp+10u} 3.3 {t_ramp+110u} 2.6 {t_ramp+210u} 3.3 {t_ramp+220u} {supply}
+ {t_dip} {supply} {t_dip+0.1u} 2.7 {t_dip+5.1u} 2.7 {t_dip+5.2u} {supply})
* read the block's own vdd current
vblock vdd vdd_block 0

* Raise dvdd, and drop it at the end while en is high
vlogic dvdd_source 0 pwl(0 0 {t_dvdd_up} 0 {t_dvdd_up+1u} {logic} {t_dvdd_down} {logic}
+ {t_dvdd_down+1u} 0)
rlogic dvdd_source dvdd 1

* Drive en and good from their own domains
ven en_source 0 pwl(0 0 {t_en_up} 0 {t_en_up+2n} {logic} {t_en_down} {logic} {t_en_down+2n} 0
+ {t_en_again} 0 {t_en_again+2n} {logic} {t_dvdd_down} {logic} {t_dvdd_down+1u} 0)
ren en_source en 1k
* good stays high for 5 us after en falls, so good_lv must follow run alone there
vgood_state good_state 0 pwl(0 0 {t_good_up} 0 {t_good_up+10n} 1 {t_en_down+5u} 1
+ {t_en_down+5.01u} 0 {t_en_again+10u} 0 {t_en_again+10.01u} 1 {t_dvdd_down+10u} 1
+ {t_dvdd_down+10.01u} 0)
bgood good_source 0 v = v(vdd) * v(good_state)
rgood good_source good 10k
vvref_core vref_core 0 1.05

* Place the block
xenable vdd_block dvdd 0 en good vref_core run runb good_lv pg pc nbias vref vptat filtemp_enable
cgood_lv good_lv 0 10f
* gates of the buffers' and the start-up's power-down devices
crun run 0 100f
crunb runb 0 100f

* Load the gate lines
* An NMOS gated by run holds each line at its running level until run falls, as the core
* and the buffers stop then. Ideal switches stopped the solver at run's fall.
cpg pg vdd 3.5p
vpg_level vdd pg_level 1.3
xmrelease_pg pg_level run pg 0 sg13_hv_nmos w=10u l=0.5u
cpc pc vdd 1p
vpc_level vdd pc_level 1.6
xmrelease_pc pc_level run pc 0 sg13_hv_nmos w=10u l=0.5u

* Bias nbias
cnbias nbias 0 10p
xmnbias nbias nbias 0 0 sg13_hv_nmos w=8u l=4u ng=2
inbias 0 nbias 2.5u

* Load the outputs
cvref vref 0 4p
vvref_level vref_level 0 1.18
xmrelease_vref vref_level run vref 0 sg13_hv_nmos w=10u l=0.5u
cvptat vptat 0 4p
vvptat_level vptat_level 0 0.8
xmrelease_vptat vptat_level run vptat 0 sg13_hv_nmos w=10u l=0.5u

.option method=gear reltol=1e-4
.save v(vdd) v(dvdd) v(en) v(run) v(runb) v(good_lv) v(pg) v(pc) v(nbias) v(vref) v(vptat)
.save i(vblock) @n.xenable.xmsense.nsg13_hv_nmos[ids]

.control
* Collect each case's figures
* Every meas sends its own printout to /dev/null, so that only the figures at the end are
* printed as name = number lines.
set delays = ( )
set losses = ( )
set statics = ( )
set trips = ( )
set hystereses = ( )
set clears = ( )
set monitors = ( )
set pg_times = ( )
set pc_times = ( )
set nbias_times = ( )
set vref_times = ( )
set vptat_times = ( )

set index = 1
foreach supply_value 3.6 3.0
  if $index = 1
    set logic_value = 1.08
  else
    set logic_value = 1.32
  end

  * Run one supply case
  echo "run: vdd $supply_value V, dvdd $logic_value V"
  alterparam supply = $supply_value
  alterparam logic = $logic_value
  reset
  tran 10n $&t_stop 0 0.2u
  let half_supply = $supply_value / 2
  let half_logic = $logic_value / 2
  let pg_rail = $supply_value - 0.1
  let before_up = t_en_up - 10u
  let before_ramp = t_ramp - 1u
  let lowest = t_ramp + 110u
  let before_dip = t_dip - 1u
  let before_down = t_en_down - 10u
  let before_again = t_en_again - 10u

  * Time run against each edge of en
  meas tran en_up when v(en)=$&half_logic rise=1 td=$&before_up > /dev/null
  meas tran run_up when v(run)=$&half_supply rise=1 td=$&before_up > /dev/null
  meas tran en_down when v(en)=$&half_logic fall=1 td=$&before_down > /dev/null
  meas tran run_down when v(run)=$&half_supply fall=1 td=$&before_down > /dev/null
  meas tran en_again when v(en)=$&half_logic rise=1 td=$&before_again > /dev/null
  meas tran run_again when v(run)=$&half_supply rise=1 td=$&before_again > /dev/null
  let delay_us = 1e6 * max(max(run_up - en_up, run_down - en_down), run_again - en_again)

  * Check run during the vdd ramp and good_lv after run falls
  meas tran run_early max v(run) from=0 to=$&before_up > /dev/null
  let good_high_end = t_en_down + 5u
  meas tran good_lv_idle max v(good_lv) from=$&run_down to=$&good_high_end > /dev/null

  * Read run after dvdd is gone
  let loss_read = t_dvdd_down + 21u
  meas tran run_lost find v(run) at=$&loss_read > /dev/null

  * Read the vdd current while running, in power-down and with dvdd absent
  * The starved inverter is the shifter's only path while running; the rest is the monitor.
  let starve = @n.xenable.xmsense.nsg13_hv_nmos[ids]
  let from = t_good_up + 10u
  let to = t_good_up + 20u
  meas tran running_current avg i(vblock) from=$&from to=$&to > /dev/null
  meas tran starve_current avg starve from=$&from to=$&to > /dev/null
  let from = t_en_down + 100u
  let to = t_en_down + 110u
  meas tran idle_current avg i(vblock) from=$&from to=$&to > /dev/null
  let from = t_stop - 11u
  let to = t_stop - 1u
  meas tran absent_current avg i(vblock) from=$&from to=$&to > /dev/null
  let static_na = 1e9 * max(max(abs(starve_current), abs(idle_current)), abs(absent_current))
  let monitor_ua = 1e6 * (running_current - starve_current)

  * Find the trip points on the slow ramp
  meas tran trip_down find v(vdd) when v(good_lv)=$&half_logic fall=1 td=$&before_ramp > /dev/null
  meas tran trip_up find v(vdd) when v(good_lv)=$&half_logic rise=1 td=$&lowest > /dev/null
  let hysteresis_mv = 1e3 * (trip_up - trip_down)

  * Time the clear on the dip
  meas tran dip_cross when v(vdd)=$&trip_down fall=1 td=$&before_dip > /dev/null
  meas tran dip_clear when v(good_lv)=$&half_logic fall=1 td=$&before_dip > /dev/null
  let clear_us = 1e6 * (dip_clear - dip_cross)

  * Time the held lines after run falls with en
  * The same switches act when dvdd is lost, which run_dvdd_loss_v judges, so that a run
  * which keeps run high there still prints its failing figure.
  meas tran pg_held when v(pg)=$&pg_rail rise=1 td=$&before_down > /dev/null
  meas tran pc_held when v(pc)=$&pg_rail rise=1 td=$&before_down > /dev/null
  meas tran nbias_held when v(nbias)=0.1 fall=1 td=$&before_down > /dev/null
  meas tran vref_held when v(vref)=0.1 fall=1 td=$&before_down > /dev/null
  meas tran vptat_held when v(vptat)=0.1 fall=1 td=$&before_down > /dev/null
  let pg_us = 1e6 * (pg_held - run_down)
  let pc_us = 1e6 * (pc_held - run_down)
  let nbias_us = 1e6 * (nbias_held - run_down)
  let vref_us = 1e6 * (vref_held - run_down)
  let vptat_us = 1e6 * (vptat_held - run_down)

  * Report the case and keep its figures
  let idle_na = 1e9 * idle_current
  let absent_na = 1e9 * absent_current
  let starve_na = 1e9 * starve_current
  echo "case: vdd=$supply_value dvdd=$logic_value run_delay_us=$&delay_us run_early_v=$&run_early good_lv_idle_v=$&good_lv_idle run_dvdd_loss_v=$&run_lost"
  echo "case: vdd=$supply_value dvdd=$logic_value idle_na=$&idle_na absent_na=$&absent_na starve_na=$&starve_na monitor_ua=$&monitor_ua"
  echo "case: vdd=$supply_value dvdd=$logic_value trip_down_v=$&trip_down trip_up_v=$&trip_up clear_us=$&clear_us"
  set delays = ( $delays $&delay_us )
  set losses = ( $losses $&run_lost )
  set statics = ( $statics $&static_na )
  set trips = ( $trips $&trip_down )
  set hystereses = ( $hystereses $&hysteresis_mv )
  set clears = ( $clears $&clear_us )
  set monitors = ( $monitors $&monitor_ua )
  set pg_times = ( $pg_times $&pg_us )
  set pc_times = ( $pc_times $&pc_us )
  set nbias_times = ( $nbias_times $&nbias_us )
  set vref_times = ( $vref_times $&vref_us )
  set vptat_times = ( $vptat_times $&vptat_us )
  set index = 2
end

* Print the worse of the two cases
* A figure that either case failed to measure is reported as an error, not printed.
* The trip printed is the one further from the middle of its 2.75 to 2.95 V window.
unlet all_values
compose all_values values $delays
if length(all_values) = 2
  let figure = vecmax(all_values)
  echo "run_delay_us = $&figure"
else
  echo "error: run_delay_us not measured in both cases"
end
unlet all_values
compose all_values values $losses
if length(all_values) = 2
  let figure = vecmax(all_values)
  echo "run_dvdd_loss_v = $&figure"
else
  echo "error: run_dvdd_loss_v not measured in both cases"
end
unlet all_values
compose all_values values $statics
if length(all_values) = 2
  let figure = vecmax(all_values)
  echo "shifter_static_na = $&figure"
else
  echo "error: shifter_static_na not measured in both cases"
end
unlet all_values
compose all_values values $trips
if length(all_values) = 2
  let spread = abs(all_values - 2.85)
  let figure = all_values[0] + (all_values[1] - all_values[0]) * (spread[1] gt spread[0])
  echo "monitor_trip_v = $&figure"
else
  echo "error: monitor_trip_v not measured in both cases"
end
unlet all_values
compose all_values values $hystereses
if length(all_values) = 2
  let figure = vecmin(all_values)
  echo "monitor_hysteresis_mv = $&figure"
else
  echo "error: monitor_hysteresis_mv not measured in both cases"
end
unlet all_values
compose all_values values $clears
if length(all_values) = 2
  let figure = vecmax(all_values)
  echo "monitor_delay_us = $&figure"
else
  echo "error: monitor_delay_us not measured in both cases"
end
unlet all_values
compose all_values values $monitors
if length(all_values) = 2
  let figure = vecmax(all_values)
  echo "monitor_current_ua = $&figure"
else
  echo "error: monitor_current_ua not measured in both cases"
end
unlet all_values
compose all_values values $pg_times
if length(all_values) = 2
  let figure = vecmax(all_values)
  echo "pg_hold_us = $&figure"
else
  echo "error: pg_hold_us not measured in both cases"
end
unlet all_values
compose all_values values $pc_times
if length(all_values) = 2
  let figure = vecmax(all_values)
  echo "pc_hold_us = $&figure"
else
  echo "error: pc_hold_us not measured in both cases"
end
unlet all_values
compose all_values values $nbias_times
if length(all_values) = 2
  let figure = vecmax(all_values)
  echo "nbias_hold_us = $&figure"
else
  echo "error: nbias_hold_us not measured in both cases"
end
unlet all_values
compose all_values values $vref_times
if length(all_values) = 2
  let figure = vecmax(all_values)
  echo "vref_hold_us = $&figure"
else
  echo "error: vref_hold_us not measured in both cases"
end
unlet all_values
compose all_values values $vptat_times
if length(all_values) = 2
  let figure = vecmax(all_values)
  echo "vptat_hold_us = $&figure"
else
  echo "error: vptat_hold_us not measured in both cases"
end
.endc

.end
