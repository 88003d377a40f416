filtemp loop gains with every loop closed at its operating point
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.include $ROOT/benches/adc_load.sp

* The top level is wired out here with a zero-volt source and an idle current source at
* each break, so that every loop keeps its operating point (double injection).
.subckt filtemp_loops vdd dvdd vss en good_lv vref vptat
xcore vref_core ptat_core tail da db vss filtemp_core
xamp vdd vss tail da db core_drive pc nbias sense filtemp_amp
vinj_core core_load core_drive dc 0 ac 0
iinj_core vss core_load dc 0 ac 0
xmirror vdd core_load pc vref_core ptat_core filtemp_mirror
xstartup vdd vss core_load sense run runb good filtemp_startup
xenable vdd dvdd vss en good vref_core run runb good_lv core_load pc nbias vref vptat filtemp_enable

xscaler_amplifier vdd vss vref_core scaler_load vref_scaled nbias filtemp_scaler_amplifier
xscaler_divider vref_scaled scaler_drive curvature_bias vss filtemp_scaler_divider
xcurvature ptat_core curvature_bias vss filtemp_curvature
vinj_scaler scaler_load scaler_drive dc 0 ac 0
iinj_scaler vss scaler_load dc 0 ac 0

xbuffer_vref vdd vss vref_scaled vref_buffer_load vref_buffer_drive nbias run filtemp_buffer_core
vinj_vref_buffer vref_buffer_load vref_buffer_drive dc 0 ac 0
iinj_vref_buffer vss vref_buffer_load dc 0 ac 0
vlink_vref vref_buffer_drive vref dc 0
xbuffer_vptat vdd vss ptat_core vptat_buffer_load vptat_buffer_drive nbias run filtemp_buffer_core
vinj_vptat_buffer vptat_buffer_load vptat_buffer_drive dc 0 ac 0
iinj_vptat_buffer vss vptat_buffer_load dc 0 ac 0
vlink_vptat vptat_buffer_drive vptat dc 0

* Wiring as in the top level, with pg on the load side of the break
xwiring vss vref_core ptat_core tail da db core_load pc nbias sense vref_scaled vref vptat run runb
+ good good_lv curvature_bias filtemp_wiring
.ends filtemp_loops

vdd vdd 0 {vdd}
xdut vdd dvdd 0 en good_lv vref vptat filtemp_loops
xsoc dvdd en good_lv 0 soc_pins
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load

.control
op
echo "state: vref_core=$&v(xdut.vref_core) ptat_core=$&v(xdut.ptat_core)"

foreach loop core scaler vref_buffer vptat_buffer
  * Inject a voltage: T_v = -v(drive)/v(load)
  alter v.xdut.vinj_$loop acmag = 1
  ac dec 20 1k 1g
  let tv = -v(xdut.{$loop}_drive) / v(xdut.{$loop}_load)
  set voltage_plot = $curplot
  alter v.xdut.vinj_$loop acmag = 0

  * Inject a current into the load side: T_i = i(vinj)/(1 - i(vinj))
  alter i.xdut.iinj_$loop acmag = 1
  ac dec 20 1k 1g
  let ti = i(v.xdut.vinj_$loop) / (1 - i(v.xdut.vinj_$loop))
  alter i.xdut.iinj_$loop acmag = 0

  * Combine both: T = (T_v T_i - 1) / (T_v + T_i + 2)
  let loop_gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  meas ac unity_hz when gain_db=0 fall=1
  meas ac phase_at_unity find phase_deg at=unity_hz
  let margin = 180 + phase_at_unity
  echo "$loop: unity_hz=$&unity_hz margin_deg=$&margin"
  echo "{$loop}_pm_deg = $&margin"
end
.endc
.end
