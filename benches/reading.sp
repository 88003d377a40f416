filtemp reading from -40 to 125 C
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/adc_load.sp

vdd vdd 0 {vdd}
xdut vdd 0 vref vptat filtemp
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load
.include $ROOT/benches/nodeset.sp
.nodeset v(xdut.pg)=1.75 v(xdut.xscaler.tap)=1.048 v(xdut.xscaler.xamplifier.first)=0.667

.option method=gear reltol=1e-4
.save v(sample_vref) v(sample_vptat) v(xdut.vref_scaled) v(xdut.vref_core) v(xdut.ptat_core)

.control
let settle_vref = 0
let settle_vptat = 0
let kick_vref_core = 0
let kick_ptat_core = 0
foreach t -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$t
  op
  let core_dc = v(xdut.vref_core)
  let ptat_dc = v(xdut.ptat_core)
  tran 2n 11u

  * Average the end of track over periods 3 to 10; the track gate starts to fall after k us + 503 ns
  let sum_vref = 0
  let sum_vptat = 0
  let k = 3
  while k <= 10
    let instant = k * 1u + 498.5n
    meas tran at_vref find v(sample_vref) at=$&instant
    meas tran at_vptat find v(sample_vptat) at=$&instant
    meas tran at_scaled find v(xdut.vref_scaled) at=$&instant
    meas tran at_core find v(xdut.vref_core) at=$&instant
    meas tran at_ptat find v(xdut.ptat_core) at=$&instant
    let sum_vref = sum_vref + at_vref
    let sum_vptat = sum_vptat + at_vptat
    let settle_vref = max(settle_vref, abs(at_vref - at_scaled) * 1e3)
    let settle_vptat = max(settle_vptat, abs(at_vptat - at_ptat) * 1e3)
    let kick_vref_core = max(kick_vref_core, abs(at_core - core_dc) * 1e3)
    let kick_ptat_core = max(kick_ptat_core, abs(at_ptat - ptat_dc) * 1e3)
    let k = k + 1
  end
  let vref_mean = sum_vref / 8
  let vptat_mean = sum_vptat / 8
  echo "point: temp=$t vref=$&vref_mean vptat=$&vptat_mean"
  destroy all
end

* Worst end-of-track figures over the sweep, in mV
echo "settle_vref_mv = $&settle_vref"
echo "settle_vptat_mv = $&settle_vptat"
echo "kick_vref_core_mv = $&kick_vref_core"
echo "kick_ptat_core_mv = $&kick_ptat_core"
.endc
.end
