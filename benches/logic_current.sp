filtemp logic supply current while running, with the ready logic at transistor level
.include $ROOT/blocks/enable.sp
.include $ROOT/build/ctrl/filtemp_ctrl.sp

* Every device on dvdd is here: the enable block, whose shifters have their low side on
* dvdd, and the ready logic as the flow's routed netlist on the kit's standard cells, so
* that its leakage and its clock tree's switching are both in the current. The analog
* blocks draw nothing from dvdd and stand in as a running core (good high, vref_core at
* its value) and as the loads on the lines that the enable block holds. en rises at 1 us
* and clk runs at 1 MHz, so the window from 2 to 22 us holds the ready count and the time
* after ready.
vdd vdd 0 {vdd}
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 1
ven en_source 0 pwl(0 0 1u 0 {1u + 1n} {dvdd})
ren en_source en 1k
vclk clk_source 0 pulse(0 {dvdd} 500n 1n 1n 499n 1u)
rclk clk_source clk 1k
cready ready 0 5f
vgood good 0 {vdd}
vcore vref_core 0 1.05
xenable vdd dvdd 0 en good vref_core run runb good_lv pg pc nbias vref vptat filtemp_enable
xctrl dvdd 0 clk en good_lv ready filtemp_ctrl

* Loads of the held lines
cpg pg vdd 3.5p
cpc pc vdd 1p
inbias 0 nbias 2.5u
xmnbias nbias nbias 0 0 sg13_hv_nmos w=8u l=4u ng=2
xcvref vref 0 cap_cmim w=51.6u l=51.6u
xcvptat vptat 0 cap_cmim w=51.6u l=51.6u

* A tighter truncation tolerance keeps the step small across the clk edges, where the
* routed netlist otherwise stopped the solver with "timestep too small"
.options trtol=1

.save i(vdvdd) v(ready)

.control
tran 10n 22u
meas tran ready_us when v(ready)=0.5 rise=1
meas tran dvdd_average avg i(vdvdd) from=2u to=22u
let dvdd_ua = -dvdd_average * 1e6
echo "dvdd_ua = $&dvdd_ua"
.endc
.end
