filtemp start-up from a supply ramp and from the zero-current state
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/adc_load.sp

* The supply rises from v_start to vdd over ramp_s and dips to dip_v for 1 us at 40 us.
* The zero-current case holds the supply at full value and forces the PMOS gate lines to
* vdd in the initial operating point, which leaves every PMOS off. The lines are released
* at t = 0. With uic instead the solver stalls in the first nanoseconds.
.param v_start=0 ramp_s=10u pg_start=0 dip_v=1.5
vdd vdd 0 pwl(0 {v_start} {ramp_s} {vdd} 40u {vdd} 40.1u {dip_v} 41u {dip_v} 41.1u {vdd})
xdut vdd 0 vref vptat filtemp
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load
.ic v(xdut.pg)={pg_start} v(xdut.pc)={pg_start} v(xdut.xamp.na)={pg_start}

.save v(sample_vref) v(sample_vptat) v(xdut.xstartup.kick) v(vdd)

.control
* Ramp the supply over 10 us, then dip it to 1.5 V for 1 us at 40 us
tran 5n 60u

* ramp: end of track within 1% of its value at 39.5 us
meas tran final_vref find v(sample_vref) at=39.4985u
meas tran final_vptat find v(sample_vptat) at=39.4985u
let settle = 0
let k = 0
while k <= 39
  let instant = k * 1u + 498.5n
  meas tran at_vref find v(sample_vref) at=$&instant
  meas tran at_vptat find v(sample_vptat) at=$&instant
  if abs(at_vref - final_vref) > 0.01 * final_vref | abs(at_vptat - final_vptat) > 0.01 * final_vptat
    let settle = (k + 1) * 1u + 498.5n
  end
  let k = k + 1
end
if final_vref < 1.0 | final_vptat < 0.3
  let settle = 999u
end
let settle_us = settle * 1e6
echo "case: ramp_us=10 settle_us=$&settle_us"

* dip: recovery after the supply returns at 41.1 us
meas tran final_vref find v(sample_vref) at=59.4985u
meas tran final_vptat find v(sample_vptat) at=59.4985u
let settle = 41u
let k = 41
while k <= 59
  let instant = k * 1u + 498.5n
  meas tran at_vref find v(sample_vref) at=$&instant
  meas tran at_vptat find v(sample_vptat) at=$&instant
  if abs(at_vref - final_vref) > 0.01 * final_vref | abs(at_vptat - final_vptat) > 0.01 * final_vptat
    let settle = (k + 1) * 1u + 498.5n
  end
  let k = k + 1
end
if final_vref < 1.0 | final_vptat < 0.3
  let settle = 999u
end
let recovery_us = (settle - 41u) * 1e6
echo "dip: recovery_us=$&recovery_us"
meas tran gate_ramp find v(xdut.xstartup.kick) at=39.9u
echo "ramp: pulldown_gate_v=$&gate_ramp"

* Start from the zero-current state at full supply
meas tran supply find v(vdd) at=30u
alterparam v_start=$&supply
alterparam ramp_s=1n
alterparam pg_start=$&supply
alterparam dip_v=$&supply
reset
tran 5n 60u

* zero-current state: end of track within 1% of its value at 59.5 us
meas tran final_vref find v(sample_vref) at=59.4985u
meas tran final_vptat find v(sample_vptat) at=59.4985u
let settle = 0
let k = 0
while k <= 59
  let instant = k * 1u + 498.5n
  meas tran at_vref find v(sample_vref) at=$&instant
  meas tran at_vptat find v(sample_vptat) at=$&instant
  if abs(at_vref - final_vref) > 0.01 * final_vref | abs(at_vptat - final_vptat) > 0.01 * final_vptat
    let settle = (k + 1) * 1u + 498.5n
  end
  let k = k + 1
end
if final_vref < 1.0 | final_vptat < 0.3
  let settle = 999u
end
let settle_us = settle * 1e6
echo "case: ramp_us=0 settle_us=$&settle_us"
meas tran gate_dead find v(xdut.xstartup.kick) at=59.9u
echo "dead: pulldown_gate_v=$&gate_dead"
.endc
.end
