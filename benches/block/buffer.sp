Unity output buffer proof
.include $ROOT/blocks/buffer.sp
.include $ROOT/benches/adc_load.sp

* supplies, one per buffer so that each current is measured alone
vsupply_ref supply_ref 0 {vdd}
vsupply_ptat supply_ptat 0 {vdd}
vsupply_load supply_load 0 {vdd}

* nbias stand-in, its PTAT current picked from the corner's temperature and supply
bbias supply_load nbias i = temper < -20 ? 1.8u : (temper > 100 ? (vdd > 3.5 ? 3.6u : 3.3u) : 2.5u)
xmbias nbias nbias 0 0 sg13_hv_nmos w=8u l=4u ng=2

* inputs through the worst source impedance
vref_source ref_source 0 1.18
bptat_source ptat_source 0 v = temper < -20 ? 0.55 : (temper > 100 ? 0.96 : 0.75)
rref_source ref_source ref_in 140k
rptat_source ptat_source ptat_in 140k
cref_in ref_in 0 0.2p
cptat_in ptat_in 0 0.2p

* buffers and their sampling loads
xref supply_ref 0 ref_in ref_out nbias supply_ref filtemp_buffer
xptat supply_ptat 0 ptat_in ptat_out nbias supply_ptat filtemp_buffer
xref_load ref_out ref_sample supply_load 0 adc_load
xptat_load ptat_out ptat_sample supply_load 0 adc_load

.option method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8

.control
save v(ref_in) v(ptat_in) v(ref_out) v(ptat_out) v(ref_sample) v(ptat_sample)
+ v(ref_source) v(ptat_source) v(supply_load) i(vsupply_ref) i(vsupply_ptat)
+ v(xref_load.track_gate)

* check the operating point, with the track switch closed
op
let ref_dc_error_uv = (v(ref_out) - v(ref_source)) * 1e6
let ptat_dc_error_uv = (v(ptat_out) - v(ptat_source)) * 1e6
echo "operating point: ref_out $&v(ref_out) V, ptat_out $&v(ptat_out) V"
echo "ref_dc_error_uv = $&ref_dc_error_uv"
echo "ptat_dc_error_uv = $&ptat_dc_error_uv"

* run twelve periods
echo "transient: 12 periods of 1 us"
tran 1n 12u

* find where the track gate starts to open in the last period
let gate_threshold = 0.95 * v(supply_load)[0]
meas tran track_opens when v(xref_load.track_gate)=$&gate_threshold fall=last
let track_opens_ns = (track_opens - 11u) * 1e9
echo "track_opens_ns = $&track_opens_ns"

* sample the last eight periods 5 ns before the track gate starts to fall
let period = 1u
let offset = 498.5n
foreach name ref ptat
  let error_sum = 0
  let excursion_sum = 0
  let count = 4
  while count < 12
    let instant = count * period + offset
    meas tran sample_value find v({$name}_sample) at=$&instant
    meas tran input_value find v({$name}_in) at=$&instant
    meas tran source_value find v({$name}_source) at=$&instant
    let error_sum = error_sum + sample_value - source_value
    let excursion_sum = excursion_sum + input_value - source_value
    let count = count + 1
  end
  meas tran supply_avg avg i(vsupply_{$name}) from=4u to=12u
  meas tran output_value find v({$name}_out) at=11.4985u
  let idd_ua = -supply_avg * 1e6
  let track_error_mv = error_sum / 8 * 1e3
  let input_excursion_mv = excursion_sum / 8 * 1e3
  echo "{$name}_idd_ua = $&idd_ua"
  echo "{$name}_track_error_mv = $&track_error_mv"
  echo "{$name}_input_excursion_mv = $&input_excursion_mv"
  echo "{$name}_output_v = $&output_value"
end
.endc
.end
