filtemp saturation margins at the operating point
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/soc.sp
.include $ROOT/benches/adc_load.sp

vdd vdd 0 {vdd}
xdut vdd dvdd 0 en good_lv vref vptat filtemp_analog
xsoc dvdd en good_lv 0 soc_pins
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load

.control
op
echo "state: vref_core=$&v(xdut.vref_core) ptat_core=$&v(xdut.ptat_core)"

* Vds - Vdsat of every mirror, cascode and sink that carries the loop's current, and of
* the input pair. The drawn blocks' netlists keep each device's schematic name; the post
* script fails the run unless every listed device printed its margin.
set pmos = ( xcore.xmpa xcore.xmpb xmirror.xmp1 xmirror.xmp2 xmirror.xmpc1 xmirror.xmpc2 xmirror.xmc xmirror.xmcc xamp.xmt xamp.xmta xamp.xmtb xamp.xm2 xamp.xmf xamp.xmg xamp.xmn xamp.xmb xscaler.xamplifier.xmtail xscaler.xamplifier.xmin xscaler.xamplifier.xmfb xscaler.xamplifier.xmsource )
set nmos = ( xamp.xmsa xamp.xmsb xamp.xmca xamp.xmcb xamp.xm2s xamp.xmbs xamp.xmnd xscaler.xamplifier.xmload xscaler.xamplifier.xmmirror xscaler.xamplifier.xmdrive )
let listed = $#pmos + $#nmos
echo "listed: count=$&listed"
foreach device $pmos
  let margin = @n.xdut.{$device}.nsg13_hv_pmos[vds] - @n.xdut.{$device}.nsg13_hv_pmos[vdss]
  echo "margin: device=$device margin_v=$&margin"
end
foreach device $nmos
  let margin = @n.xdut.{$device}.nsg13_hv_nmos[vds] - @n.xdut.{$device}.nsg13_hv_nmos[vdss]
  echo "margin: device=$device margin_v=$&margin"
end
.endc
.end
