Unity output buffer loop gain
.include $ROOT/blocks/buffer.sp
.include $ROOT/benches/adc_load.sp

* supplies
vsupply supply 0 {vdd}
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

* inject in series between each output and its inverting input
vref_inject ref_return ref_out dc 0 ac 1
vptat_inject ptat_return ptat_out dc 0 ac 1
xref supply 0 ref_in ref_return ref_out nbias supply filtemp_buffer_core
xptat supply 0 ptat_in ptat_return ptat_out nbias supply filtemp_buffer_core

* the load clock is high at the operating point, so the track switch is closed
xref_load ref_out ref_sample supply_load 0 adc_load
xptat_load ptat_out ptat_sample supply_load 0 adc_load

.control
save ref_out ref_return ptat_out ptat_return xref_load.track_gate
+ @n.xref_load.xmtrack.nsg13_hv_nmos[gds] @n.xptat_load.xmtrack.nsg13_hv_nmos[gds]
op
echo "track gate at the operating point: $&v(xref_load.track_gate) V"

* report the track switch time constant with 4.4 pF
let ref_switch_kohm = 1e-3 / @n.xref_load.xmtrack.nsg13_hv_nmos[gds]
let ptat_switch_kohm = 1e-3 / @n.xptat_load.xmtrack.nsg13_hv_nmos[gds]
let ref_switch_tau_ns = ref_switch_kohm * 4.4
let ptat_switch_tau_ns = ptat_switch_kohm * 4.4
echo "ref_switch_tau_ns = $&ref_switch_tau_ns"
echo "ptat_switch_tau_ns = $&ptat_switch_tau_ns"
ac dec 40 1k 1g

* loop gain T = -v(out)/v(return)
foreach name ref ptat
  let loop_gain = -v({$name}_out) / v({$name}_return)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
  meas ac dc_gain_db find loop_db at=1k
  let phase_margin_deg = 180 + phase_at_unity
  let unity_mhz = unity_hz / 1e6
  echo "{$name}_phase_margin_deg = $&phase_margin_deg"
  echo "{$name}_unity_mhz = $&unity_mhz"
  echo "{$name}_loop_gain_1k_db = $&dc_gain_db"
end
.endc
.end
