* Unity output buffer

.subckt filtemp_buffer vdd vss in out nbias run
xcore vdd vss in out out nbias run filtemp_buffer_core
.ends filtemp_buffer

* The core keeps the inverting input as a port so that the loop testbench can
* inject in series between out and inn. The pair output is folded up to the
* PMOS gate level, because a PMOS pair fed from 0.55 V cannot drive the output
* gate (near vdd - 0.9 V) straight from an NMOS mirror.
.subckt filtemp_buffer_core vdd vss in inn out nbias run

* bias
* nbias mirror, 3.2u/4u against 8u/4u: 1.0 uA at tt 27 C, 0.74 uA at slow_cold, Vds - Vdsat 1.85 V at slow_cold
xmnbias pbias nbias vss vss sg13_hv_nmos w=3.2u l=4u
* PMOS reference, gm/ID 6 at 27 C, L=4u (gm/ID table): 0.35 uA/um, 1.0 uA in 3u
xmpbias pbias pbias vdd vdd sg13_hv_pmos w=3u l=4u
* cascode stack supply, copy of the reference, Vds - Vdsat 0.60 V at slow_cold
xmpstack cascode pbias vdd vdd sg13_hv_pmos w=3u l=4u
* cascode gate diode, same 1 uA/um density as the folding cascodes so the fold nodes sit on the sink diode voltage
xmcascode_ref cascode cascode sink vss sg13_hv_nmos w=1u l=2u
* sink reference, gm/ID 4 at 27 C, L=20u (gm/ID table): 0.63 uA/um, long for matching
xmsink_ref sink sink vss vss sg13_hv_nmos w=1.6u l=20u

* input pair
* tail, four reference units: 4.1 uA at tt 27 C, Vds - Vdsat 0.41 V at slow_cold with 1.18 V in
xmtail tail pbias vdd vdd sg13_hv_pmos w=12u l=4u ng=4
* pair, gm/ID 9.3 at -40 C, L=4u (gm/ID table): 0.18 uA/um at slow_cold, so I_tail/gm stays >= 0.2 V at every corner (0.22 V at -40 C)
xminn fold_a inn tail vdd sg13_hv_pmos w=8u l=4u ng=2
* matched to xminn, 32 um2 of gate so that its charge settles through 140 kohm within the track phase
xminp fold_b in tail vdd sg13_hv_pmos w=8u l=4u ng=2

* folding
* fold sinks, 3x the sink reference: 3.3 uA, Vds - Vdsat 0.77 V at slow_cold
xmsink_a fold_a sink vss vss sg13_hv_nmos w=4.8u l=20u
xmsink_b fold_b sink vss vss sg13_hv_nmos w=4.8u l=20u
* folding cascodes, gm/ID 8.7 at 27 C, L=2u (gm/ID table): 1.0 uA/um, 1.3 uA each, Vds - Vdsat 0.94 V at slow_cold
xmcascode_a top cascode fold_a vss sg13_hv_nmos w=1.3u l=2u
xmcascode_b stage1 cascode fold_b vss sg13_hv_nmos w=1.3u l=2u
* top mirror, gm/ID 13 at 27 C, L=4u (gm/ID table): 0.054 uA/um, long for matching
xmtop_a top top vdd vdd sg13_hv_pmos w=24u l=4u ng=4
* mirror output, Vds - Vdsat 0.69 V at slow_cold
xmtop_b stage1 top vdd vdd sg13_hv_pmos w=24u l=4u ng=4

* output stage
* output device, gm/ID 13 at 27 C, L=0.5u (gm/ID table): 0.43 uA/um, 20.6 uA in 48u, gm/ID 16.6 at slow_cold, sources the track charge
* L=0.5u keeps the gate on stage1 small, because that gate and the 4 pF load set the second pole.
* Its Vsg sits 50 to 70 mV below the mirror's, which leaves under 30 uV of systematic offset.
xmout out stage1 vdd vdd sg13_hv_pmos w=48u l=0.5u ng=12
* output sink, 8x the nbias diode: 20.6 uA at tt 27 C, 14.9 uA at slow_cold, Vds - Vdsat 1.03 V at slow_cold
xmsink_out out nbias vss vss sg13_hv_nmos w=64u l=4u ng=8
* nulling resistor, 200 squares of rppd (about 52 kohm), puts the left-half-plane zero near 5 MHz
xrzero out miller vss rppd w=0.5u l=100u
* Miller capacitor, 400 um2 of cap_cmim (0.6 pF)
xccomp miller stage1 cap_cmim w=20u l=20u

* power-down
* Holds stage1 at vdd while run is low. Without it the buffer pulls stage1 down while its
* bias fades, and the output device then stays on against the enable block's output switch.
* Minimum width, because its drain adds to the gate load on stage1 that sets the second pole.
xmhold stage1 run vdd vdd sg13_hv_pmos w=4u l=0.45u

* wiring
cw_tail tail vss 5f
cw_fold_a fold_a vss 5f
cw_fold_b fold_b vss 5f
cw_top top vss 5f
cw_stage1 stage1 vss 5f
cw_miller miller vss 5f
cw_out out vss 10f

.ends filtemp_buffer_core
