filtemp start-up from a supply ramp and from the zero-current state
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.include $ROOT/benches/adc_load.sp
.options klu noinit

* The supply rises from v_start to vdd over ramp_s. The zero-current case holds the supply
* at full value and forces the PMOS gate lines to vdd in the initial operating point, which
* leaves every PMOS off. The lines are released at t = 0. With uic instead the solver
* stalls in the first nanoseconds.
.param v_start=0 ramp_s=10u pg_start=0
vdd vdd 0 pwl(0 {v_start} {ramp_s} {vdd})
xdut vdd dvdd 0 en good_lv vref vptat filtemp_analog
xsoc dvdd en good_lv 0 soc_pins
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load
.ic v(xdut.pg)={pg_start} v(xdut.pc)={pg_start} v(xdut.xamp.na)={pg_start}

.save v(sample_vref) v(sample_vptat) v(xdut.xstartup.kick) v(vdd)

.control
* Print the temperature, which sets the PTAT value that VPTAT is held to
echo "run: temp=$temp"

* Ramp the supply over 10 us
* Each window ends about 8 us after the slowest start of its case (18.5 us from the ramp,
* 12.5 us from zero current), so that its last samples show a still output. The step
* ceiling lets the solver stride between the clock edges.
tran 5n 27u 0 10n
let k = 0
while k <= 26
  let instant = k * 1u + 498.5n
  meas tran at_vref find v(sample_vref) at=$&instant
  meas tran at_vptat find v(sample_vptat) at=$&instant
  echo "sample: case=1 time_us=$&k vref=$&at_vref vptat=$&at_vptat"
  let k = k + 1
end
meas tran gate_ramp find v(xdut.xstartup.kick) at=26.9u
echo "ramp: pulldown_gate_v=$&gate_ramp"

* Start from the zero-current state at full supply
meas tran supply find v(vdd) at=20u
alterparam v_start=$&supply
alterparam ramp_s=1n
alterparam pg_start=$&supply
reset
tran 5n 21u 0 10n
let k = 0
while k <= 20
  let instant = k * 1u + 498.5n
  meas tran at_vref find v(sample_vref) at=$&instant
  meas tran at_vptat find v(sample_vptat) at=$&instant
  echo "sample: case=0 time_us=$&k vref=$&at_vref vptat=$&at_vptat"
  let k = k + 1
end
meas tran gate_dead find v(xdut.xstartup.kick) at=20.9u
echo "dead: pulldown_gate_v=$&gate_dead"
.endc
.end
