filtemp untrimmed outputs at the operating point
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/adc_load.sp
.include $ROOT/benches/nodeset.sp
.option itl1=1000 gminsteps=0

vdd vdd 0 {vdd}
xdut vdd 0 vref vptat filtemp
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load

.control
* Pick the hints of this temperature
set run_temp = $temp
alterparam hint_t = $run_temp
reset
option temp = $run_temp
op
echo "vref_v = $&v(sample_vref)"
echo "vptat_v = $&v(sample_vptat)"
echo "vref_core_v = $&v(xdut.vref_core)"
echo "ptat_core_v = $&v(xdut.ptat_core)"
.endc
.end
