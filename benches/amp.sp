filtemp error amplifier offset in the core loop
.include $ROOT/blocks/core.sp
.include $ROOT/blocks/error_amp.sp
.include $ROOT/blocks/ptat_mirror.sp
.include $ROOT/blocks/startup.sp

vdd vdd 0 {vdd}
xcore vref_core ptat_core tail da db 0 filtemp_core
xamp vdd 0 tail da db pg pc nbias sense filtemp_amp
xmirror vdd pg pc vref_core ptat_core filtemp_mirror
xstartup vdd 0 pg sense vdd 0 startup_good filtemp_startup

.control
op
echo "state: vref_core=$&v(vref_core) ptat_core=$&v(ptat_core)"

* Systematic offset left between the core's two nodes
let offset_uv = abs(v(xcore.b) - v(xcore.a)) * 1e6
echo "loop_offset_uv = $&offset_uv"
.endc
.end
