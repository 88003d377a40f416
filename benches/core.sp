filtemp buffered VREF with the drawn core
.include $ROOT/blocks/error_amp.sp
.include $ROOT/blocks/ptat_mirror.sp
.include $ROOT/blocks/startup.sp
.include $ROOT/blocks/scaler.sp
.include $ROOT/blocks/curvature.sp
.include $ROOT/blocks/buffer.sp
.include $ROOT/blocks/enable.sp
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp

* The core's own corners carry no logic supply, so en is driven from the typical one
.param dvdd=1.2

* Power up from zero, which needs no operating point, and read VREF once it is quiet
vdd vdd 0 pwl(0 0 5u {vdd})
xdut vdd dvdd 0 en good_lv vref vptat filtemp_analog
xsoc dvdd en good_lv 0 soc_pins
cload_vref vref 0 4p
cload_vptat vptat 0 4p
.save v(vref) v(vptat) v(xdut.vref_core)

.control
tran 10n 30u
meas tran vref_v find v(vref) at=30u
meas tran vref_25 find v(vref) at=25u
let drift_mv = abs(vref_v - vref_25) * 1e3
echo "quiet: vptat_v=$&v(vptat)[length(v(vptat)) - 1] drift_mv=$&drift_mv"
.endc
.end
