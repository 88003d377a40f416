filtemp start-up with an error-amplifier offset of either sign
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.options klu noinit

* No sampling loads, so that the run is short; the offset only bears on the core loop.
* The zero-current case holds the supply at full value and forces the PMOS gate lines to
* vdd in the initial operating point.
.param v_start=0 ramp_s=10u pg_start=0
vdd vdd 0 pwl(0 {v_start} {ramp_s} {vdd})
xdut vdd dvdd 0 en good_lv vref vptat filtemp_analog
xsoc dvdd en good_lv 0 soc_pins
cload_vref vref 0 4p
cload_vptat vptat 0 4p
.ic v(xdut.pg)={pg_start} v(xdut.pc)={pg_start} v(xdut.xamp.na)={pg_start}
.save v(vref) v(vptat) v(vdd)

.control
* Print the temperature, which sets the PTAT value that VPTAT is held to
echo "run: temp=$temp"

* Shift the threshold of the fold sink on node da by 3.3 mV of either sign. The sink's
* gm is 0.37 of the pair's, so that is 1.2 mV at the input, eight sigma of the pair.
* The ramp is sampled to 26 us and the zero-current start to 20 us, as in the start-up
* testbench.
let case = 0
foreach shift 0.0033 -0.0033
  foreach dead 0 1
    if $dead = 0
      alterparam v_start = 0
      alterparam ramp_s = 10u
      alterparam pg_start = 0
      let last_period = 26
    else
      alterparam v_start = $&supply
      alterparam ramp_s = 1n
      alterparam pg_start = $&supply
      let last_period = 20
    end
    reset
    alter @n.xdut.xamp.xmsa.nsg13_hv_nmos[delvto] = $shift
    let end_time = (last_period + 1) * 1u
    tran 5n $&end_time 0 10n
    meas tran supply find v(vdd) at=20u
    let k = 0
    while k <= last_period
      let instant = k * 1u + 498.5n
      meas tran at_vref find v(vref) at=$&instant
      meas tran at_vptat find v(vptat) at=$&instant
      echo "sample: case=$&case time_us=$&k vref=$&at_vref vptat=$&at_vptat"
      let k = k + 1
    end
    let applied = @n.xdut.xamp.xmsa.nsg13_hv_nmos[delvto]
    echo "offset: case=$&case shift_v=$shift dead=$dead applied_v=$&applied"
    let case = case + 1
  end
end
.endc
.end
