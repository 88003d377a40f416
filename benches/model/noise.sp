filtemp model: output noise of the macro at the run's temperature
* The model bench (filtemp/model_bench.py) runs this deck in its own folder, beside the
* corner's header.spice and cells.spice. The whole macro with the extracted core and both
* sampling loads; the operating point has the track switch closed, so each 4 pF hangs on
* its buffer through the switch and .noise sees the switch's thermal noise on it.
* ngspice has no periodic noise analysis: the model folds the wideband part itself.
.include header.spice
.include cells.spice
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.include $ROOT/benches/adc_load.sp

vdd vdd 0 {vdd} ac 1
vdd_load vdd_load 0 {vdd}
xdut vdd dvdd 0 en good_lv vref vptat filtemp_analog
xsoc dvdd en good_lv 0 soc_pins
xload_vref vref sample_vref vdd_load 0 adc_load
xload_vptat vptat sample_vptat vdd_load 0 adc_load

.control
op
echo "state: vref_core=$&v(xdut.vref_core) ptat_core=$&v(xdut.ptat_core)"
echo "quiet: vref=$&v(sample_vref) vptat=$&v(sample_vptat)"
set wr_singlescale
set wr_vecnames
* Each sampled output alone, then their difference, which carries their correlation
noise v(sample_vptat) vdd dec 10 1 100meg
setplot noise1
wrdata noise_vptat.txt onoise_spectrum
noise v(sample_vref) vdd dec 10 1 100meg
setplot noise3
wrdata noise_vref.txt onoise_spectrum
noise v(sample_vptat, sample_vref) vdd dec 10 1 100meg
setplot noise5
wrdata noise_difference.txt onoise_spectrum
.endc
.end
