filtemp model: scaler and buffers from the core loop's levels
* The model bench (filtemp/model_bench.py) runs this deck in its own folder, beside the
* corner's header.spice and cells.spice, and writes the core loop's levels at each
* temperature in place of the line '* inputs'. Sources stand in for vref_core,
* ptat_core and nbias at those levels. ptat_core is driven through its own Thevenin
* resistance (RL: the copy is a current source) and keeps its 10 pF reservoir, so the
* VPTAT buffer's track-edge kick lands as it does in the macro. nbias is held by its
* source, so its kick is not in the end-of-track terms here (the reading bench's
* kick rows bound it at 0.03 mV on vref_core). The curvature stage hangs on ptat_core as in
* the macro, its base on the scaler's divider, with an ammeter on its current.
.include header.spice
.include cells.spice
.include $ROOT/benches/adc_load.sp

.param vin_core=1.05 vin_ptat=0.69 vin_nbias=0.77
vdd vdd 0 {vdd}
vcore vref_core 0 {vin_core}
vptat ptat_source 0 {vin_ptat}
* about RL, 133 kohm of the same rppd unit
xrptat ptat_source ptat_core 0 rppd w=2u l=10u b=82
xcreservoir_ptat ptat_core 0 cap_cmim w=82u l=82u
vnbias nbias 0 {vin_nbias}

xscaler vdd 0 vref_core vref_scaled nbias curvature_bias filtemp_scaler
xcurvature sink curvature_bias 0 filtemp_curvature
vsink ptat_core sink 0
xbuffer_vref vdd 0 vref_scaled vref nbias vdd filtemp_buffer
xbuffer_vptat vdd 0 ptat_core vptat nbias vdd filtemp_buffer
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load
.save v(sample_vref) v(sample_vptat) v(vref) v(vptat) v(vref_scaled) v(vref_core) v(ptat_core)
.save i(vsink) v(curvature_bias) v(xcurvature.emitter)

.control
* inputs
set wr_singlescale
set wr_vecnames
set appendwrite
* Gain and offset of each stage at each temperature: the operating point at the core
* loop's levels and again with both inputs 10 mV higher
let i = 0
while i < length(temps)
  let t = temps[i]
  let core = in_core[i]
  let ptat = in_ptat[i]
  let bias = in_bias[i]
  alterparam vin_nbias = $&bias
  foreach step 0 0.01
    let core_in = core + $step
    let ptat_in = ptat + $step
    alterparam vin_core = $&core_in
    alterparam vin_ptat = $&ptat_in
    reset
    option temp = $&t
    op
    let temp_c = t
    let step = $step
    let vref_core = v(vref_core)
    let vref_scaled = v(vref_scaled)
    let vref = v(vref)
    let ptat_core = v(ptat_core)
    let vptat = v(vptat)
    let sink = i(vsink)
    let bias = v(curvature_bias)
    let emitter = v(xcurvature.emitter)
    wrdata path.txt temp_c step vref_core vref_scaled vref ptat_core vptat sink bias emitter
  end
  let i = i + 1
end

* End-of-track error at the run's temperature, from the core loop's levels there: the
* sampled value against the quiet output, averaged over periods 4 to 7 (the reading
* bench averages 4 to 11)
alterparam vin_core = $&track_core
alterparam vin_ptat = $&track_ptat
alterparam vin_nbias = $&track_bias
reset
* reset restores the header's temperature, so the run's comes after it
option temp = $&track_temp
tran 2n 8u
let quiet_vref = v(vref)[0]
let quiet_vptat = v(vptat)[0]
let sum_vref = 0
let sum_vptat = 0
let k = 4
while k <= 7
  let instant = k * 1u + 498.5n
  meas tran at_vref find v(sample_vref) at=$&instant
  meas tran at_vptat find v(sample_vptat) at=$&instant
  let sum_vref = sum_vref + at_vref - quiet_vref
  let sum_vptat = sum_vptat + at_vptat - quiet_vptat
  let k = k + 1
end
let eot_vref = sum_vref / 4
let eot_vptat = sum_vptat / 4
echo "track: temp=$&track_temp vref=$&eot_vref vptat=$&eot_vptat"
.endc
.end
