filtemp VREF supply rejection with the sampling load
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.include $ROOT/benches/adc_load.sp

* The operating point has the track switch closed, so the 4 pF loads the buffer
vdd vdd 0 {vdd} ac 1
vdd_load vdd_load 0 {vdd}
xdut vdd dvdd 0 en good_lv vref vptat filtemp_analog
xsoc dvdd en good_lv 0 soc_pins
xload_vref vref sample_vref vdd_load 0 adc_load
xload_vptat vptat sample_vptat vdd_load 0 adc_load

.control
op
echo "state: vref_core=$&v(xdut.vref_core) ptat_core=$&v(xdut.ptat_core)"
ac dec 20 100 1meg
* The whole curve for the datasheet
set wr_singlescale
set wr_vecnames
let vref_rejection_db = -vdb(vref)
wrdata psrr_curve.txt vref_rejection_db
meas ac vref_gain find vdb(vref) at=10k
meas ac core_gain find vdb(xdut.vref_core) at=10k
let vref_10k = -vref_gain
let core_10k = -core_gain
echo "vref_10k_db = $&vref_10k"
echo "vref_core_10k_db = $&core_10k"
.endc
.end
