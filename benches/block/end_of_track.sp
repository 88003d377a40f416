filtemp end-of-track error against the quiet state
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.include $ROOT/benches/adc_load.sp
vdd vdd 0 {vdd}
xdut vdd dvdd 0 en good_lv vref vptat filtemp_analog
xsoc dvdd en good_lv 0 soc_pins
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load
.save v(sample_vref) v(vref) v(xdut.vref_scaled) v(xdut.vref_core) v(xdut.ptat_core) v(xdut.xscaler.tap)
+ v(sample_vptat) v(vptat)
.control
tran 2n 12u
let q_vref = v(vref)[0]
let q_scaled = v(xdut.vref_scaled)[0]
let q_core = v(xdut.vref_core)[0]
let q_tap = v(xdut.xscaler.tap)[0]
let q_vptat = v(vptat)[0]
let q_ptat_core = v(xdut.ptat_core)[0]
foreach inst 5.4985u 8.4985u 10.4985u 10.9u 10.99u
  meas tran a find v(sample_vref) at=$inst
  meas tran b find v(xdut.vref_scaled) at=$inst
  meas tran c find v(xdut.vref_core) at=$inst
  meas tran d find v(xdut.xscaler.tap) at=$inst
  meas tran e find v(vref) at=$inst
  meas tran f find v(sample_vptat) at=$inst
  meas tran g find v(xdut.ptat_core) at=$inst
  let ea = (a - q_vref)*1e6
  let eb = (b - q_scaled)*1e6
  let ec = (c - q_core)*1e6
  let ed = (d - q_tap)*1e6
  let ee = (e - q_vref)*1e6
  let ef = (f - q_vptat)*1e6
  let eg = (g - q_ptat_core)*1e6
  echo "t=$inst sample_uV=$&ea vref_uV=$&ee scaled_uV=$&eb core_uV=$&ec tap_uV=$&ed ptat_sample_uV=$&ef ptat_core_uV=$&eg"
end
meas tran avg_scaled avg v(xdut.vref_scaled) from=8u to=12u
meas tran avg_core avg v(xdut.vref_core) from=8u to=12u
let da = (avg_scaled - q_scaled)*1e6
let dc = (avg_core - q_core)*1e6
echo "average shift scaled_uV=$&da core_uV=$&dc"
.endc
.end
