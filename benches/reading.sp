filtemp reading from -40 to 125 C
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/adc_load.sp

* Power up at every temperature: a transient from vdd = 0 needs no operating point
vdd vdd 0 pwl(0 0 5u {vdd})
xdut vdd 0 vref vptat filtemp
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load

.option method=gear reltol=1e-4
.save v(sample_vref) v(sample_vptat) v(xdut.vref_scaled) v(xdut.vref_core) v(xdut.ptat_core)

.control
foreach t -40 -15 10 27 50 75 100 125
  option temp=$t
  tran 2n 25u

  * Average the end of track over periods 17 to 24; the track gate starts to fall after k us + 503 ns.
  * The core nets are compared with their quiet values at the end of reset, 5 ns before track.
  let sum_vref = 0
  let sum_vptat = 0
  let settle_vref = 0
  let settle_vptat = 0
  let kick_core = 0
  let kick_ptat = 0
  let k = 17
  while k <= 24
    let instant = k * 1u + 498.5n
    meas tran at_vref find v(sample_vref) at=$&instant
    meas tran at_vptat find v(sample_vptat) at=$&instant
    meas tran at_scaled find v(xdut.vref_scaled) at=$&instant
    meas tran at_core find v(xdut.vref_core) at=$&instant
    meas tran at_ptat find v(xdut.ptat_core) at=$&instant
    let quiet = k * 1u - 5n
    meas tran core_dc find v(xdut.vref_core) at=$&quiet
    meas tran ptat_dc find v(xdut.ptat_core) at=$&quiet
    let sum_vref = sum_vref + at_vref
    let sum_vptat = sum_vptat + at_vptat
    let settle_vref = max(settle_vref, abs(at_vref - at_scaled) * 1e3)
    let settle_vptat = max(settle_vptat, abs(at_vptat - at_ptat) * 1e3)
    let kick_core = max(kick_core, abs(at_core - core_dc) * 1e3)
    let kick_ptat = max(kick_ptat, abs(at_ptat - ptat_dc) * 1e3)
    let k = k + 1
  end
  let vref_mean = sum_vref / 8
  let vptat_mean = sum_vptat / 8
  echo "point: temp=$t vref=$&vref_mean vptat=$&vptat_mean settle_vref_mv=$&settle_vref settle_vptat_mv=$&settle_vptat kick_vref_core_mv=$&kick_core kick_ptat_core_mv=$&kick_ptat"
  destroy all
end
.endc
.end
