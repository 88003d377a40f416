* filtemp with both buffers' loops opened

* The top level with both buffers' loops wired out, as in the loop testbench: a zero-volt
* source and an idle current source at each break keep the operating point (double
* injection). The core and scaler loops stay closed.
.subckt filtemp_buffers_open vdd vss vref vptat
xcore vref_core ptat_core tail da db vss filtemp_core
xamp vdd vss tail da db pg pc nbias sense filtemp_amp
xmirror vdd pg pc vref_core ptat_core filtemp_mirror
xstartup vdd vss pg sense vdd vss startup_good filtemp_startup
xscaler vdd vss vref_core vref_scaled nbias curvature_bias filtemp_scaler
xcurvature ptat_core curvature_bias vss filtemp_curvature

xbuffer_vref vdd vss vref_scaled vref_buffer_load vref_buffer_drive nbias vdd filtemp_buffer_core
vinj_vref_buffer vref_buffer_load vref_buffer_drive dc 0 ac 0
iinj_vref_buffer vss vref_buffer_load dc 0 ac 0
vlink_vref vref_buffer_drive vref dc 0
xbuffer_vptat vdd vss ptat_core vptat_buffer_load vptat_buffer_drive nbias vdd filtemp_buffer_core
vinj_vptat_buffer vptat_buffer_load vptat_buffer_drive dc 0 ac 0
iinj_vptat_buffer vss vptat_buffer_load dc 0 ac 0
vlink_vptat vptat_buffer_drive vptat dc 0

xwiring vss vref_core ptat_core tail da db pg pc nbias sense vref_scaled vref vptat vdd vss
+ startup_good vss curvature_bias filtemp_wiring
.ends filtemp_buffers_open
