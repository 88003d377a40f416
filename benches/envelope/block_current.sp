filtemp supply current of each block with both sampling loads switching
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.include $ROOT/benches/adc_load.sp

* The macro's analog part again, with each block on its own supply pin
.subckt filtemp_metered supply_amp supply_mirror supply_startup supply_scaler
+ supply_buffer_vref supply_buffer_vptat supply_enable dvdd vss en good_lv vref vptat
xcore vref_core ptat_core tail da db vss filtemp_core
xamp supply_amp vss tail da db pg pc nbias sense filtemp_amp
xmirror supply_mirror pg pc vref_core ptat_core filtemp_mirror
xstartup supply_startup vss pg sense run runb good filtemp_startup
xscaler supply_scaler vss vref_core vref_scaled nbias curvature_bias filtemp_scaler
xcurvature ptat_core curvature_bias vss filtemp_curvature
xbuffer_vref supply_buffer_vref vss vref_scaled vref nbias run filtemp_buffer
xbuffer_vptat supply_buffer_vptat vss ptat_core vptat nbias run filtemp_buffer
xenable supply_enable dvdd vss en good vref_core run runb good_lv pg pc nbias vref vptat filtemp_enable
xwiring vss vref_core ptat_core tail da db pg pc nbias sense vref_scaled vref vptat run runb good
+ good_lv curvature_bias filtemp_wiring
.ends filtemp_metered

* Ammeters from vdd, and the loads on their own supply as in the supply testbench
vdd vdd 0 {vdd}
vmeter_amp vdd supply_amp 0
vmeter_mirror vdd supply_mirror 0
vmeter_startup vdd supply_startup 0
vmeter_scaler vdd supply_scaler 0
vmeter_buffer_vref vdd supply_buffer_vref 0
vmeter_buffer_vptat vdd supply_buffer_vptat 0
vmeter_enable vdd supply_enable 0
vdd_load vdd_load 0 {vdd}
xdut supply_amp supply_mirror supply_startup supply_scaler supply_buffer_vref supply_buffer_vptat
+ supply_enable dvdd 0 en good_lv vref vptat filtemp_metered
xsoc dvdd en good_lv 0 soc_pins
xload_vref vref sample_vref vdd_load 0 adc_load
xload_vptat vptat sample_vptat vdd_load 0 adc_load

.save i(vdd) i(vmeter_amp) i(vmeter_mirror) i(vmeter_startup) i(vmeter_scaler)
+ i(vmeter_buffer_vref) i(vmeter_buffer_vptat) i(vmeter_enable) v(xdut.vref_core)
+ v(xdut.ptat_core)

.control
op
echo "state: vref_core=$&v(xdut.vref_core) ptat_core=$&v(xdut.ptat_core)"
tran 2n 10u

* Average each ammeter over the last 8 us, as the supply testbench does
meas tran total_average avg i(vdd) from=2u to=10u
let idd_total = -total_average * 1e6
echo "idd_total_ua = $&idd_total"
foreach block amp mirror startup scaler buffer_vref buffer_vptat enable
  meas tran block_average avg i(vmeter_$block) from=2u to=10u
  let block_ua = block_average * 1e6
  echo "idd_{$block}_ua = $&block_ua"
end
.endc
.end
