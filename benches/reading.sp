filtemp reading from -40 to 125 C
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/adc_load.sp
.include $ROOT/benches/nodeset.sp
.option itl1=1000 gminsteps=0 noinit

* The supply is steady from t = 0 unless a power-up sets v_start = 0
.param v_start={vdd} ramp_s=1n
vdd vdd 0 pwl(0 {v_start} {ramp_s} {vdd})
xdut vdd 0 vref vptat filtemp
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load

.save v(sample_vref) v(sample_vptat) v(vref) v(vptat) v(xdut.vref_core) v(xdut.ptat_core)

.control
* Temperatures of the walk from the operating point and of the power-up segment; the
* agreement bench (filtemp/agreement.py) runs this deck with fewer of each
set op_temps = ( -40 -15 10 27 50 75 )
set power_up_temps = ( 100 125 )

* From -40 to 75 C start at the operating point, the quiet state with the track switch
* closed. The walk begins at -40 C from the corner's own hints, and each operating point
* starts from the state at the temperature before.
alterparam hint_t = -40
reset
foreach t $op_temps
  option temp = $t
  tran 2n 12u
  let quiet_vref = v(vref)[0]
  let quiet_vptat = v(vptat)[0]
  let quiet_core = v(xdut.vref_core)[0]
  let quiet_ptat = v(xdut.ptat_core)[0]

  * Average the end of track over periods 4 to 11; the track gate starts to fall after k us + 503 ns
  let sum_vref = 0
  let sum_vptat = 0
  let settle_vref = 0
  let settle_vptat = 0
  let kick_core = 0
  let kick_ptat = 0
  let k = 4
  while k <= 11
    let instant = k * 1u + 498.5n
    meas tran at_vref find v(sample_vref) at=$&instant
    meas tran at_vptat find v(sample_vptat) at=$&instant
    meas tran at_core find v(xdut.vref_core) at=$&instant
    meas tran at_ptat find v(xdut.ptat_core) at=$&instant
    let sum_vref = sum_vref + at_vref
    let sum_vptat = sum_vptat + at_vptat
    let settle_vref = max(settle_vref, abs(at_vref - quiet_vref) * 1e3)
    let settle_vptat = max(settle_vptat, abs(at_vptat - quiet_vptat) * 1e3)
    let kick_core = max(kick_core, abs(at_core - quiet_core) * 1e3)
    let kick_ptat = max(kick_ptat, abs(at_ptat - quiet_ptat) * 1e3)
    let k = k + 1
  end
  let vref_mean = sum_vref / 8
  let vptat_mean = sum_vptat / 8
  echo "point: temp=$t vref=$&vref_mean vptat=$&vptat_mean settle_vref_mv=$&settle_vref settle_vptat_mv=$&settle_vptat kick_vref_core_mv=$&kick_core kick_ptat_core_mv=$&kick_ptat"
  destroy all
end

* At 100 and 125 C Newton found no operating point of the macro with the extracted core,
* from the hints or from the state at 75 C, so the macro powers up over 5 us instead.
* The quiet value of each net is then its value at the end of the reset phase before,
* after 500 ns with the track switch open, and the average starts once the start-up
* (18.5 us at worst) is long over.
alterparam v_start = 0
alterparam ramp_s = 5u
alterparam hint_on = 0
reset
echo "power-up: from a dead supply"
foreach t $power_up_temps
  option temp = $t
  tran 2n 35u

  * Average the end of track over periods 27 to 34
  let sum_vref = 0
  let sum_vptat = 0
  let settle_vref = 0
  let settle_vptat = 0
  let kick_core = 0
  let kick_ptat = 0
  let k = 27
  while k <= 34
    let instant = k * 1u + 498.5n
    let before = k * 1u - 5n
    meas tran at_vref find v(sample_vref) at=$&instant
    meas tran at_vptat find v(sample_vptat) at=$&instant
    meas tran at_core find v(xdut.vref_core) at=$&instant
    meas tran at_ptat find v(xdut.ptat_core) at=$&instant
    meas tran quiet_vref find v(vref) at=$&before
    meas tran quiet_vptat find v(vptat) at=$&before
    meas tran quiet_core find v(xdut.vref_core) at=$&before
    meas tran quiet_ptat find v(xdut.ptat_core) at=$&before
    let sum_vref = sum_vref + at_vref
    let sum_vptat = sum_vptat + at_vptat
    let settle_vref = max(settle_vref, abs(at_vref - quiet_vref) * 1e3)
    let settle_vptat = max(settle_vptat, abs(at_vptat - quiet_vptat) * 1e3)
    let kick_core = max(kick_core, abs(at_core - quiet_core) * 1e3)
    let kick_ptat = max(kick_ptat, abs(at_ptat - quiet_ptat) * 1e3)
    let k = k + 1
  end
  let vref_mean = sum_vref / 8
  let vptat_mean = sum_vptat / 8
  echo "point: temp=$t vref=$&vref_mean vptat=$&vptat_mean settle_vref_mv=$&settle_vref settle_vptat_mv=$&settle_vptat kick_vref_core_mv=$&kick_core kick_ptat_core_mv=$&kick_ptat"
  destroy all
end
.endc
.end
