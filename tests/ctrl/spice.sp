filtemp ready logic, gate netlist beside the d_cosim view

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $ROOT/build/ctrl/filtemp_ctrl_gates.sp
.include $ROOT/blocks/ctrl_cosim.sp
.temp 27
* Use the project's simulation options
* With the default reltol of 1e-3 the gate netlist's step collapsed just after some clk edges
* (timestep too small), with either integration method.
.option method=gear reltol=1e-4 rshunt=1e12

* Select what runs: 0 both, 1 the gate netlist alone, 2 the d_cosim view alone
.param part = 0
.csparam part = {part}
.param supply = 1.2

* Drive the inputs through 1 kohm with 1 ns edges
* en and good_lv change half a period ahead of a clk rise
vclk clk_source 0 pulse(0 {supply} 0.5u 1n 1n {0.5u - 1n} 1u)
ven en_source 0 pwl(0 0 1u 0 {1u + 1n} {supply})
vgood good_source 0 pwl(0 0 3u 0 {3u + 1n} {supply})
rclk clk_source clk 1k
ren en_source en 1k
rgood good_source good_lv 1k

* Feed each view from its own dvdd, ready loaded as in the constraints
.if (part != 2)
vgates dvdd_gates 0 {supply}
xgates dvdd_gates 0 clk en good_lv ready_gates filtemp_ctrl_gates
cgates ready_gates 0 10f
.endif
.if (part != 1)
vcosim dvdd_cosim 0 {supply}
xcosim dvdd_cosim 0 clk en good_lv ready_cosim filtemp_ctrl
ccosim ready_cosim 0 10f
.endif

.control
let mid = 0.6
echo "run: 30 us, part $&part"
tran 10n 30u
rusage trantime

* Read ready's rise and the gate netlist's current over whole periods with en high
if part ne 2
  meas tran rise_gates when v(ready_gates)=mid rise=1
  meas tran current_gates avg i(vgates) from=2u to=30u
  let ready_rise_gates_us = 1e6 * rise_gates
  let dvdd_current_ua = -1e6 * current_gates
  echo "ready_rise_gates_us = $&ready_rise_gates_us"
  echo "dvdd_current_ua = $&dvdd_current_ua"
end
if part ne 1
  meas tran rise_cosim when v(ready_cosim)=mid rise=1
  let ready_rise_cosim_us = 1e6 * rise_cosim
  echo "ready_rise_cosim_us = $&ready_rise_cosim_us"
end
.endc

.end
