* filtemp top level

.subckt filtemp vdd dvdd vss en clk ready vref vptat
xanalog vdd dvdd vss en good_lv vref vptat filtemp_analog
xctrl dvdd vss clk en good_lv ready filtemp_ctrl
.ends filtemp

* Everything but the ready logic
* The ready logic draws from dvdd alone, and nothing of it reaches this part but the input
* pin that good_lv drives, so testbenches that need no ready simulate this part alone.
.subckt filtemp_analog vdd dvdd vss en good_lv vref vptat

* Core loop
xcore vref_core ptat_core tail da db vss filtemp_core
xamp vdd vss tail da db pg pc nbias sense filtemp_amp
xmirror vdd pg pc vref_core ptat_core filtemp_mirror
xstartup vdd vss pg sense run runb good filtemp_startup

* Outputs
xscaler vdd vss vref_core vref_scaled nbias curvature_bias filtemp_scaler
xcurvature ptat_core curvature_bias vss filtemp_curvature
xbuffer_vref vdd vss vref_scaled vref nbias run filtemp_buffer
xbuffer_vptat vdd vss ptat_core vptat nbias run filtemp_buffer

* Enable
* run follows en through the enable block's shifter with no register, so the analog state
* is a function of the pins alone and only ready depends on the logic's registers.
xenable vdd dvdd vss en good vref_core run runb good_lv pg pc nbias vref vptat filtemp_enable

* Wiring between the blocks
xwiring vss vref_core ptat_core tail da db pg pc nbias sense vref_scaled vref vptat run runb good
+ good_lv curvature_bias filtemp_wiring
.ends filtemp_analog

* Wire loads and reservoirs of the nets between blocks, apart so that the loop testbench
* can open the loops around the same wiring
.subckt filtemp_wiring vss vref_core ptat_core tail da db pg pc nbias sense vref_scaled vref vptat
+ run runb good good_lv curvature_bias

* Wire loads between blocks
* Runs of 100 to 300 um at about 0.1 fF/um, the output pins at 400 um
cw_vref_core vref_core vss 30f
cw_ptat_core ptat_core vss 30f
cw_tail tail vss 20f
cw_da da vss 10f
cw_db db vss 10f
cw_pg pg vss 30f
cw_pc pc vss 20f
cw_nbias nbias vss 40f
cw_sense sense vss 10f
cw_vref_scaled vref_scaled vss 20f
cw_vref vref vss 40f
cw_vptat vptat vss 40f
* run and runb reach the start-up, both buffers and the enable block's switches
cw_run run vss 40f
cw_runb runb vss 40f
cw_good good vss 10f
cw_good_lv good_lv vss 10f
cw_curvature_bias curvature_bias vss 10f

* Reservoir on ptat_core
* The VPTAT buffer's input pair throws charge onto ptat_core at every track edge. With RL alone
* the node swings by about 130 mV and the sampled VPTAT still misses by 0.13 mV at the end of
* track. 6724 um2 of cap_cmim (10 pF) keeps the end-of-track error within 0.04 mV from -40 to
* 125 C, at a time constant of about 1.3 us with RL.
xcreservoir_ptat ptat_core vss cap_cmim w=82u l=82u

* Reservoir on nbias
* The buffers' output sinks hang on nbias, and each track edge kicked it through their
* gate-drain capacitance into the core loop's bias. vref_core then sat 73 uV low at the
* end of track (tt 27 C). 6724 um2 of cap_cmim (10 pF) holds it to 28 uV.
xcreservoir_nbias nbias vss cap_cmim w=82u l=82u
.ends filtemp_wiring
