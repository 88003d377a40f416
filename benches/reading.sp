filtemp reading from -40 to 125 C
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.include $ROOT/benches/adc_load.sp
* KLU halves the factorisation time of these transients; it is left out of .noise runs,
* which it breaks
.options klu noinit

* End-of-track instant within each period, from the load's track time
.csparam sample_time = {track_time - 1.5n}

vdd vdd 0 {vdd}
xdut vdd dvdd 0 en good_lv vref vptat filtemp_analog
xsoc dvdd en good_lv 0 soc_pins
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load

.save v(sample_vref) v(sample_vptat) v(vref) v(vptat) v(xdut.vref_core) v(xdut.ptat_core)

.control
* Temperatures of the reading; the agreement bench (filtemp/agreement.py) runs this deck
* with fewer of them
set temps = ( -40 -15 10 27 50 75 100 125 )

* Start each temperature at its operating point, the quiet state with the track switch
* closed, and average the end of track over periods 3 to 6. The step ceiling lets the
* solver stride through the flat phases between the clock edges.
foreach t $temps
  option temp = $t
  tran 2n 7u 0 10n
  let quiet_vref = v(vref)[0]
  let quiet_vptat = v(vptat)[0]
  let quiet_core = v(xdut.vref_core)[0]
  let quiet_ptat = v(xdut.ptat_core)[0]
  echo "state: vref_core=$&quiet_core ptat_core=$&quiet_ptat"

  * Sample at the end of track, 1.5 ns before the clock starts to fall
  let sum_vref = 0
  let sum_vptat = 0
  let settle_vref = 0
  let settle_vptat = 0
  let kick_core = 0
  let kick_ptat = 0
  let k = 3
  while k <= 6
    let instant = k * 1u + sample_time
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
  let vref_mean = sum_vref / 4
  let vptat_mean = sum_vptat / 4
  echo "point: temp=$t vref=$&vref_mean vptat=$&vptat_mean settle_vref_mv=$&settle_vref settle_vptat_mv=$&settle_vptat kick_vref_core_mv=$&kick_core kick_ptat_core_mv=$&kick_ptat"
  destroy all
end
.endc
.end
