filtemp untrimmed outputs at the operating point
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.include $ROOT/benches/adc_load.sp

vdd vdd 0 {vdd}
xdut vdd dvdd 0 en good_lv vref vptat filtemp_analog
xsoc dvdd en good_lv 0 soc_pins
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load

.control
op
echo "state: vref_core=$&v(xdut.vref_core) ptat_core=$&v(xdut.ptat_core)"
echo "vref_v = $&v(sample_vref)"
echo "vptat_v = $&v(sample_vptat)"
echo "vref_core_v = $&v(xdut.vref_core)"
echo "ptat_core_v = $&v(xdut.ptat_core)"
.endc
.end
