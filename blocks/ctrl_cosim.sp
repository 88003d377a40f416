* filtemp ready logic, co-simulated RTL

.subckt filtemp_ctrl dvdd vss clk en good_lv ready

* Compare the inputs with half of dvdd
ehalf half vss dvdd vss 0.5
aclk [%vd(clk half)] [clk_logic] filtemp_ctrl_threshold
aen [%vd(en half)] [en_logic] filtemp_ctrl_threshold
agood [%vd(good_lv half)] [good_logic] filtemp_ctrl_threshold
.model filtemp_ctrl_threshold adc_bridge in_low=0 in_high=0

* Run the RTL in Icarus
* The RTL must be compiled into build/ctrl first, and the deck's $ROOT replaced.
* ngspice lowers the case of the path, so the project's root must be in lower case.
* The bridges keep XSPICE's default delay of 1 ns, on each input and on ready.
artl [clk_logic en_logic good_logic] [ready_logic] filtemp_ctrl_rtl
.model filtemp_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/filtemp_ctrl_cosim.vvp"]

* Drive ready from dvdd
aready [ready_logic] [ready_level] filtemp_ctrl_level
.model filtemp_ctrl_level dac_bridge out_low=0 out_high=1
bready ready_drive vss v = v(ready_level) * v(dvdd, vss)
* 2.5 kohm, between the rise and fall drive of the netlist's sg13g2_buf_1 on ready (2.9 and 2.2 kohm from its typical Liberty slopes)
rready ready_drive ready 2.5k

.ends filtemp_ctrl
