* Operating-point hints for the macro as xdut
* The op finds the working state only from near it, because the self-biased core and
* the outputs leave several high-impedance nodes to settle together. Nets that only the
* top level has (pg, the scaler's inner nets) are hinted in each testbench.
.nodeset v(xdut.vref_core)=1.05 v(xdut.ptat_core)=0.69 v(xdut.pc)=0.98
+ v(xdut.tail)=1.3 v(xdut.da)=0.75 v(xdut.db)=0.75 v(xdut.nbias)=0.74
+ v(xdut.xcore.a)=0.63 v(xdut.xcore.b)=0.63 v(xdut.xcore.c)=0.57 v(xdut.vref_scaled)=1.18
+ v(vref)=1.18 v(vptat)=0.69 v(xdut.sense)=0.86
+ v(xdut.xstartup.detect)=0 v(xdut.xstartup.kick)=0 v(xdut.xstartup.ready)=3.3
+ v(xdut.xstartup.mirror)=3.3 v(xdut.xstartup.degen)=0.25

* Sampling loads in track at t = 0
.nodeset v(xload_vref.clock)=3.3 v(xload_vref.clock_p)=3.3 v(xload_vref.clock_source)=3.3 v(xload_vref.reset_d1)=3.3 v(xload_vref.reset_gate_n)=3.3 v(xload_vref.reset_mid)=3.3
+ v(xload_vref.track_gate)=3.3 v(xload_vref.track_late)=3.3 v(xload_vref.track_mid)=3.3 v(xload_vref.track_nor)=3.3 v(xload_vref.clock_n)=0 v(xload_vref.reset_gate)=0
+ v(xload_vref.reset_late)=0 v(xload_vref.reset_nor)=0 v(xload_vref.track_d1)=0 v(xload_vref.track_gate_n)=0
.nodeset v(xload_vptat.clock)=3.3 v(xload_vptat.clock_p)=3.3 v(xload_vptat.clock_source)=3.3 v(xload_vptat.reset_d1)=3.3 v(xload_vptat.reset_gate_n)=3.3 v(xload_vptat.reset_mid)=3.3
+ v(xload_vptat.track_gate)=3.3 v(xload_vptat.track_late)=3.3 v(xload_vptat.track_mid)=3.3 v(xload_vptat.track_nor)=3.3 v(xload_vptat.clock_n)=0 v(xload_vptat.reset_gate)=0
+ v(xload_vptat.reset_late)=0 v(xload_vptat.reset_nor)=0 v(xload_vptat.track_d1)=0 v(xload_vptat.track_gate_n)=0
