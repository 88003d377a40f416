Reference scaler block testbench
.include $ROOT/blocks/scaler.sp

* Pick the nbias current from the corner's supply
* 1.8 uA at slow_cold (3.0 V), 2.5 uA at tt (3.3 V), 3.6 uA at fast_hot (3.6 V)
.param ib={vdd < 3.15 ? 1.8u : (vdd > 3.45 ? 3.6u : 2.5u)}

* Supply and bias
vsupply vdd 0 dc {vdd} ac 0
vss vss 0 0
ibias vdd nbias {ib}
xmbias nbias nbias vss vss sg13_hv_nmos w=8u l=4u ng=2

* Scaler under test, fed through the core's source resistance
vmeter vdd vdd_scaler 0
vcore core 0 1.045
rcore core in 45k
xscaler vdd_scaler vss in out nbias fraction filtemp_scaler
cgate out vss 0.3p

* Buffer input-pair kick, 0.1 pC in 5 ns once per microsecond
ikick vss out pulse(0 20u 1u 0.1n 0.1n 4.9n 1u)

* Second copy for the loop gain
* The tap-to-gate link lies inside filtemp_scaler, so this copy repeats its two
* instances with the injection source between them.
vcore_loop core_loop 0 1.045
rcore_loop core_loop in_loop 45k
xamplifier_loop vdd vss in_loop gate_loop out_loop nbias filtemp_scaler_amplifier
xdivider_loop out_loop tap_loop fraction_loop vss filtemp_scaler_divider
vinject gate_loop tap_loop dc 0 ac 0
iinject vss gate_loop dc 0 ac 0
cgate_loop out_loop vss 0.3p

.option method=gear reltol=1e-4 noinit
.save v(in) v(out) v(tap_loop) v(gate_loop) v(out_loop) i(vmeter) i(vinject)

.control
* Find the operating point
op
let out_dc_v = v(out)
let gain = v(out)/v(in)
let supply_ua = i(vmeter)*1e6
let feedback = v(tap_loop)/v(out_loop)
print out_dc_v gain supply_ua

* Measure the loop gain by voltage injection
alter vinject ac = 1
ac dec 50 1 1g
let loop = -v(tap_loop)/v(gate_loop)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=1
meas ac unity_gain_hz when loop_db=0
meas ac crossing_deg find loop_deg when loop_db=0
let open_loop_db = loop_dc_db - db(op1.feedback)
let phase_margin_deg = 180 + crossing_deg
print open_loop_db phase_margin_deg unity_gain_hz

* Repeat with current injection and combine the two
* Above a few MHz the gate of the pair is no longer a much higher impedance than
* the tap, so voltage injection alone reads the phase margin high.
alter vinject ac = 0
alter iinject ac = 1
ac dec 50 1 1g
let voltage_loop = ac1.loop
let current_loop = i(vinject)/(1 - i(vinject))
let combined = (voltage_loop*current_loop - 1)/(voltage_loop + current_loop + 2)
let combined_db = db(combined)
let combined_deg = 180/pi*cph(combined)
meas ac combined_unity_hz when combined_db=0
meas ac combined_crossing_deg find combined_deg when combined_db=0
let combined_margin_deg = 180 + combined_crossing_deg
print combined_margin_deg combined_unity_hz

* Measure supply rejection at 10 kHz
alter iinject ac = 0
alter vsupply ac = 1
ac lin 1 10k 10k
let psrr_10k_db = -db(v(out))
print psrr_10k_db

* Kick out and read the residual 400 ns after the fifth kick
tran 0.5n 5.5u 0 0.5n
meas tran out_before find v(out) at=0.95u
meas tran out_after find v(out) at=5.4u
meas tran out_peak max v(out) from=5u to=5.1u
meas tran in_peak max v(in) from=5u to=5.1u
let kick_peak_mv = (out_peak - out_before)*1e3
let in_kick_mv = (in_peak - 1.045)*1e3
let kick_residual_mv = (out_after - op1.out_dc_v)*1e3
print kick_peak_mv in_kick_mv kick_residual_mv
.endc
.end
