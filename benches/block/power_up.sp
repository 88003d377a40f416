filtemp working state at the end of a power-up
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/adc_load.sp

* Ramp the supply over 5 us and stop in a track phase, which is the loads' state at t = 0
vdd vdd 0 pwl(0 0 5u {vdd})
xdut vdd 0 vref vptat filtemp
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load

.control
set filetype=ascii
tran 2n 29.45u 29.4u
write state.raw
.endc
.end
