filtemp output impedance of both buffers with the track switch closed
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.include $ROOT/benches/adc_load.sp

* The operating point has the track switch closed, so the 4 pF loads each buffer
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
xdut vdd dvdd 0 en good_lv vref vptat filtemp_analog
xsoc dvdd en good_lv 0 soc_pins
xload_vref vref sample_vref vdd_load 0 adc_load
xload_vptat vptat sample_vptat vdd_load 0 adc_load

* Test currents into the outputs, switched on one at a time
itest_vref 0 vref dc 0 ac 0
itest_vptat 0 vptat dc 0 ac 0

.control
op
echo "state: vref_core=$&v(xdut.vref_core) ptat_core=$&v(xdut.ptat_core)"

* Drive 1 uA of AC current into each output. With 1 A the rppd model warns of its voltage
* limit at every frequency, although the analysis is linear.
foreach output vref vptat
  alter itest_$output acmag = 1u
  ac dec 10 1k 10meg
  let ohm = vm($output) / 1u
  let phase = 180 / pi * cph(v($output))
  let hz = real(frequency)
  let count = length(hz)
  let k = 0
  while k < count
    let f = hz[k]
    let z = ohm[k]
    let p = phase[k]
    echo "zout_$output: hz=$&f ohm=$&z phase_deg=$&p"
    let k = k + 1
  end
  alter itest_$output acmag = 0
  destroy all
end
.endc
.end
