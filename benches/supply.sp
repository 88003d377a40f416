filtemp supply current with both sampling loads switching
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.include $ROOT/benches/adc_load.sp

* Loads on their own supply, so that only the macro's current is read
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
xdut vdd dvdd 0 en good_lv vref vptat filtemp_analog
xsoc dvdd en good_lv 0 soc_pins
xload_vref vref sample_vref vdd_load 0 adc_load
xload_vptat vptat sample_vptat vdd_load 0 adc_load

.save i(vdd) v(xdut.vref_core) v(xdut.ptat_core)

.control
op
echo "state: vref_core=$&v(xdut.vref_core) ptat_core=$&v(xdut.ptat_core)"
tran 2n 10u
meas tran idd_average avg i(vdd) from=2u to=10u
let idd = -idd_average * 1e6
echo "idd_ua = $&idd"
.endc
.end
