filtemp wake from power-down to ready
.include $ROOT/blocks/filtemp.sp
.include $ROOT/blocks/ctrl_cosim.sp
.include $ROOT/benches/adc_load.sp
.options klu noinit

* The macro starts powered down with both supplies up, and en rises at 2 us with a 1 ns edge.
* The run ends about ten periods after ready at the slowest corner. With dip = 1 or 2, vdd
* then dips to 2.7 V for 5 us or to 2.0 V for 2 us, with 0.5 us edges, and the run ends
* about ten periods after ready has risen again. With toggle = 1, en also falls for 2 us
* while the core is still starting and again while it runs.
.param en_time=2u dip=0 dip_time=30u toggle=0
.param dip_level={dip == 2 ? 2.0 : 2.7} dip_length={dip == 2 ? 2u : 5u}
.param stop_time={dip ? dip_time + 32u : (toggle ? 70u : 36u)}
.param en_off={toggle ? 0 : dvdd}
.csparam stop = {stop_time}
.csparam dip_case = {dip}
.csparam dip_start = {dip_time}
.csparam supply = {vdd}
.csparam logic_supply = {dvdd}
vdd vdd 0 pwl(0 {vdd} {dip_time} {vdd} {dip_time + 0.5u} {dip ? dip_level : vdd}
+ {dip_time + 0.5u + dip_length} {dip ? dip_level : vdd} {dip_time + 1u + dip_length} {vdd})
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 1
ven en_source 0 pwl(0 0 {en_time} 0 {en_time + 1n} {dvdd} {en_time + 3u} {dvdd}
+ {en_time + 3u + 1n} {en_off} {en_time + 5u} {en_off} {en_time + 5u + 1n} {dvdd}
+ {en_time + 30u} {dvdd} {en_time + 30u + 1n} {en_off} {en_time + 32u} {en_off}
+ {en_time + 32u + 1n} {dvdd})
ren en_source en 1k
vclk clk_source 0 pulse({dvdd} 0 500n 1n 1n 499n 1u)
rclk clk_source clk 1k
cready ready 0 5f
xdut vdd dvdd 0 en clk ready vref vptat filtemp
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load

.save v(sample_vref) v(sample_vptat) v(en) v(xdut.xanalog.run) v(xdut.xanalog.good) v(xdut.good_lv) v(ready)
.save v(vref) v(vptat)

.control
echo "run: temp=$temp"
tran 5n $&stop 0 10n

* Print the edges, each at half its own swing
let half_logic = logic_supply / 2
let half_analog = supply / 2
meas tran en_us when v(en)=half_logic rise=1
meas tran run_us when v(xdut.xanalog.run)=half_analog rise=1
meas tran good_us when v(xdut.xanalog.good)=half_analog rise=1
meas tran good_lv_us when v(xdut.good_lv)=half_logic rise=1
meas tran ready_us when v(ready)=half_logic rise=1
meas tran en_last_us when v(en)=half_logic rise=last
meas tran ready_last_us when v(ready)=half_logic rise=last
echo "edge: en=$&en_us run=$&run_us good=$&good_us good_lv=$&good_lv_us ready=$&ready_us en_last=$&en_last_us ready_last=$&ready_last_us"

* Print when ready falls in the dip and when it rises again
if dip_case > 0
  meas tran fall_us when v(ready)=half_logic fall=1
  meas tran again_us when v(ready)=half_logic rise=2
  echo "dip: start=$&dip_start fall=$&fall_us again=$&again_us"
end

* Sample both outputs at every end of track
let k = 0
let periods = floor(stop / 1u) - 1
while k <= periods
  let instant = k * 1u + 498.5n
  meas tran at_vref find v(sample_vref) at=$&instant
  meas tran at_vptat find v(sample_vptat) at=$&instant
  echo "sample: time_us=$&k vref=$&at_vref vptat=$&at_vptat"
  let k = k + 1
end

* Write the waveforms on a 20 ns grid for the datasheet's timing diagram
set wr_singlescale
set wr_vecnames
linearize v(en) v(xdut.xanalog.run) v(xdut.xanalog.good) v(xdut.good_lv) v(ready) v(vref) v(vptat) v(sample_vref) v(sample_vptat)
wrdata wake_curve.txt v(en) v(xdut.xanalog.run) v(xdut.xanalog.good) v(xdut.good_lv) v(ready) v(vref) v(vptat)
.endc
.end
