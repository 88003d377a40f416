filtemp operating point of every node
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/adc_load.sp
.include $ROOT/benches/nodeset_seed.sp

vdd vdd 0 {vdd}
xdut vdd 0 vref vptat filtemp
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load

.control
op
print all
.endc
.end
