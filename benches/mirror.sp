filtemp PTAT mirror copy ratio in the core loop
.include $ROOT/blocks/core.sp
.include $ROOT/blocks/error_amp.sp
.include $ROOT/blocks/ptat_mirror.sp
.include $ROOT/blocks/startup.sp

* Core loop, with an ammeter in each mirror output
vdd vdd 0 {vdd}
xcore vref_core ptat_core tail da db 0 filtemp_core
xamp vdd 0 tail da db pg pc nbias sense filtemp_amp
xmirror vdd pg pc vref_core_m ptat_core_m filtemp_mirror
xstartup vdd 0 pg sense vdd 0 startup_good filtemp_startup
vpass vref_core_m vref_core 0
vcopy ptat_core_m ptat_core 0

.control
op
echo "state: vref_core=$&v(vref_core) ptat_core=$&v(ptat_core)"
let pass_ua = i(vpass) * 1e6
let copy_ua = i(vcopy) * 1e6
let error = abs(2 * i(vcopy) / i(vpass) - 1) * 100
echo "currents: pass_ua=$&pass_ua copy_ua=$&copy_ua"
echo "copy_ratio_error_pct = $&error"
.endc
.end
