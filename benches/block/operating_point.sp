filtemp operating point of every node
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/adc_load.sp
.include $ROOT/benches/nodeset_seed.sp

* Hint the amplifier, mirror and output blocks as well
* Without these the folded amplifier leaves gmin and source stepping stalled at tt.
* amplifier
.nodeset v(xdut.pg)={vdd-1.55} v(xdut.xamp.pgz)={vdd-1.55} v(xdut.xamp.sn)={vdd-0.38} v(xdut.xamp.ss)={vdd-0.38} v(xdut.xamp.st)={vdd-0.38}
+ v(xdut.da)=0.42 v(xdut.db)=0.42 v(xdut.xamp.na)={vdd-0.76} v(xdut.xamp.mirror)={vdd-1.01} v(xdut.xamp.cascode)=1.23
+ v(xdut.xamp.sink)=0.88 v(xdut.xamp.sf)={vdd-0.37} v(xdut.pc)=1.14 v(xdut.xamp.sx)={vdd-0.89}
* mirror
.nodeset v(xdut.xmirror.dc)={vdd-1.01} v(xdut.xmirror.dp1)={vdd-1.01} v(xdut.xmirror.dp2)={vdd-1.01} v(xdut.xmirror.sc)={vdd-0.38} v(xdut.xmirror.sp1)={vdd-0.38}
+ v(xdut.xmirror.sp2)={vdd-0.38}
* scaler
.nodeset v(xdut.xscaler.tap)=1.05 v(xdut.xscaler.xamplifier.first)=0.67 v(xdut.xscaler.xamplifier.mirror)=0.96 v(xdut.xscaler.xamplifier.pbias)={vdd-0.78} v(xdut.xscaler.xamplifier.tail)={vdd-1.12}
+ v(xdut.xscaler.xamplifier.zero)=0.67 v(xdut.xscaler.xdivider.b1)=0.92 v(xdut.xscaler.xdivider.b2)=0.79 v(xdut.xscaler.xdivider.b3)=0.66 v(xdut.xscaler.xdivider.b4)=0.52
+ v(xdut.xscaler.xdivider.b5)=0.39 v(xdut.xscaler.xdivider.b6)=0.26 v(xdut.xscaler.xdivider.b7)=0.13
* buffers
.nodeset v(xdut.xbuffer_vptat.xcore.cascode)={vdd-1.09} v(xdut.xbuffer_vptat.xcore.fold_a)=1.13 v(xdut.xbuffer_vptat.xcore.fold_b)=1.13 v(xdut.xbuffer_vptat.xcore.miller)=0.69 v(xdut.xbuffer_vptat.xcore.pbias)={vdd-0.97}
+ v(xdut.xbuffer_vptat.xcore.sink)=1.14 v(xdut.xbuffer_vptat.xcore.stage1)={vdd-0.73} v(xdut.xbuffer_vptat.xcore.tail)={vdd-1.22} v(xdut.xbuffer_vptat.xcore.top)={vdd-0.74} v(xdut.xbuffer_vref.xcore.cascode)={vdd-1.09}
+ v(xdut.xbuffer_vref.xcore.fold_a)=1.13 v(xdut.xbuffer_vref.xcore.fold_b)=1.13 v(xdut.xbuffer_vref.xcore.miller)=1.18 v(xdut.xbuffer_vref.xcore.pbias)={vdd-0.97} v(xdut.xbuffer_vref.xcore.sink)=1.14
+ v(xdut.xbuffer_vref.xcore.stage1)={vdd-0.73} v(xdut.xbuffer_vref.xcore.tail)={vdd-0.86} v(xdut.xbuffer_vref.xcore.top)={vdd-0.74}

vdd vdd 0 {vdd}
xdut vdd 0 vref vptat filtemp
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load

.control
op
print all
.endc
.end
