* filtemp enable

.subckt filtemp_enable vdd dvdd vss en good vref_core run runb good_lv pg pc nbias vref vptat

* Invert en in the dvdd domain
* drives only the reset gate, about 5 fF
xmenb_p enb en dvdd dvdd sg13_hv_pmos w=2u l=0.5u
xmenb_n enb en vss vss sg13_hv_nmos w=1u l=0.5u

* Shift en up to the vdd latch
* 40 to 110 uA at Vgs 1.08 V over ss, tt and ff at -40 and 125 C, at least 7.7x the keeper
xmset latchb en vss vss sg13_hv_nmos w=2u l=0.5u
* same as xmset, on the complement
xmreset latch enb vss vss sg13_hv_nmos w=2u l=0.5u
* long keepers: 4.9 to 8.9 uA at Vsg 3.6 V, so the inputs win even at 1.08 V
xmkeep_b latchb latch vdd vdd sg13_hv_pmos w=0.5u l=8u
xmkeep latch latchb vdd vdd sg13_hv_pmos w=0.5u l=8u

* Clear the latch when en or dvdd is gone
* With dvdd gone both inputs are off and the latch would hold run high. The inverter below is
* powered from vdd, so it still sees en at 0 V and pulls latch low through xmloss.
* eight times the 1u/1u that outruns the 3 to 9 uA keeper, for its pull below 1 V of supply
xmloss latch loss vss vss sg13_hv_nmos w=4u l=0.5u
* five 100u fingers: 8 to 44 nA while running (Vsg 1.7 to 2.5 V), 33 to 98 nA to raise loss when en is 0
xmstarve1 starve1 en vdd vdd sg13_hv_pmos w=0.3u l=100u
xmstarve2 starve2 en starve1 vdd sg13_hv_pmos w=0.3u l=100u
xmstarve3 starve3 en starve2 vdd sg13_hv_pmos w=0.3u l=100u
xmstarve4 starve4 en starve3 vdd sg13_hv_pmos w=0.3u l=100u
xmstarve5 loss en starve4 vdd sg13_hv_pmos w=0.3u l=100u
* holds loss within millivolts of vss against the starved stack at 1.08 V
xmsense loss en vss vss sg13_hv_nmos w=1u l=1u
* 64 um2 of cap_cmim (about 0.1 pF) raises loss with vdd while the starved stack is still
* too weak to, so that a supply ramp with dvdd absent leaves run low from the first volts
xccouple vdd loss cap_cmim w=8u l=8u

* Drive run and runb
* about 100 fF of gates outside the block plus the switches here, edges of a few ns
xmrun_p run latchb vdd vdd sg13_hv_pmos w=4u l=0.5u
xmrun_n run latchb vss vss sg13_hv_nmos w=2u l=0.5u
xmrunb_p runb latch vdd vdd sg13_hv_pmos w=4u l=0.5u
xmrunb_n runb latch vss vss sg13_hv_nmos w=2u l=0.5u

* Divide vdd for the supply monitor
* 4.6 Mohm of rhigh: 0.72 uA at tt 3.3 V, 1.3 uA at bcs 125 C 3.6 V
* With the hysteresis unit shorted the rising trip is 1.05 V x 19.125 / 7 = 2.87 V.
* header, under 2 kohm against the string's 4.6 Mohm
xmdivider top runb vdd vdd sg13_hv_pmos w=2u l=0.5u
* an eighth of a unit, which raises both trips by 19 mV towards the middle of their window
xrtrim top d0 vss rhigh w=0.5u l=10u b=0
* units of 80u, about 237 kohm each at typical
xr1 d0 d1 vss rhigh w=0.5u l=80u b=0
xr2 d1 d2 vss rhigh w=0.5u l=80u b=0
xr3 d2 d3 vss rhigh w=0.5u l=80u b=0
xr4 d3 d4 vss rhigh w=0.5u l=80u b=0
xr5 d4 d5 vss rhigh w=0.5u l=80u b=0
xr6 d5 d6 vss rhigh w=0.5u l=80u b=0
xr7 d6 d7 vss rhigh w=0.5u l=80u b=0
xr8 d7 d8 vss rhigh w=0.5u l=80u b=0
xr9 d8 d9 vss rhigh w=0.5u l=80u b=0
xr10 d9 d10 vss rhigh w=0.5u l=80u b=0
xr11 d10 d11 vss rhigh w=0.5u l=80u b=0
xr12 d11 tap vss rhigh w=0.5u l=80u b=0
xr13 tap d13 vss rhigh w=0.5u l=80u b=0
xr14 d13 d14 vss rhigh w=0.5u l=80u b=0
xr15 d14 d15 vss rhigh w=0.5u l=80u b=0
xr16 d15 d16 vss rhigh w=0.5u l=80u b=0
xr17 d16 d17 vss rhigh w=0.5u l=80u b=0
xr18 d17 d18 vss rhigh w=0.5u l=80u b=0
xr19 d18 hys vss rhigh w=0.5u l=80u b=0
* The string's own capacitance left tap 94 mV above its share of vdd 0.1 us after a 0.1 us
* dip to 2.7 V. 46 um2 of cap_cmim (70 fF) across the upper part brings that within 1 mV.
xcspeed top tap cap_cmim w=6.8u l=6.8u
* the trim unit again, shorted while vdd is low: about 45 mV of hysteresis
xrhys hys vss vss rhigh w=0.5u l=10u b=0
* under 1 kohm against the 30 kohm unit it shorts
xmhys hys low vss vss sg13_hv_nmos w=2u l=0.5u

* Compare tap with vref_core
* half the buffer's 3.2u/4u nbias mirror: 0.5 uA at tt 27 C
xmtail tail nbias vss vss sg13_hv_nmos w=1.6u l=4u
* 0.06 uA/um each at balance: gm/ID 21 at 27 C, 16 at 125 C (gm/ID table, L=2u)
xmpair_tap stage tap tail vss sg13_hv_nmos w=4u l=2u
xmpair_ref mirror vref_core tail vss sg13_hv_nmos w=4u l=2u
* 0.125 uA/um, gm/ID 12 at 27 C (gm/ID table, L=2u), long for matching
xmload_ref mirror mirror vdd vdd sg13_hv_pmos w=2u l=2u
xmload_tap stage mirror vdd vdd sg13_hv_pmos w=2u l=2u
* twice the load's W/L so that it carries the 0.5 uA sink at the load's Vsg
xmgain high stage vdd vdd sg13_hv_pmos w=2u l=1u
* copy of the tail, 0.5 uA
xmsink high nbias vss vss sg13_hv_nmos w=1.6u l=4u

* Park the comparator in power-down
* nbias is at vss then, so both stages are off and their outputs would float.
* minimum size, as they only hold the nodes
xmpark_stage stage run vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xmpark_high high runb vss vss sg13_hv_nmos w=0.5u l=0.5u

* Square up the comparator output
xmlow_p low high vdd vdd sg13_hv_pmos w=1u l=0.5u
xmlow_n low high vss vss sg13_hv_nmos w=0.5u l=0.5u
xmsupply_p supply_ok low vdd vdd sg13_hv_pmos w=1u l=0.5u
xmsupply_n supply_ok low vss vss sg13_hv_nmos w=0.5u l=0.5u

* Gate good with the monitor and run
xmnand_p1 gated_b good vdd vdd sg13_hv_pmos w=1u l=0.5u
xmnand_p2 gated_b supply_ok vdd vdd sg13_hv_pmos w=1u l=0.5u
xmnand_p3 gated_b run vdd vdd sg13_hv_pmos w=1u l=0.5u
xmnand_n1 gated_b good nand1 vss sg13_hv_nmos w=1u l=0.5u
xmnand_n2 nand1 supply_ok nand2 vss sg13_hv_nmos w=1u l=0.5u
xmnand_n3 nand2 run vss vss sg13_hv_nmos w=1u l=0.5u
xmgated_p gated gated_b vdd vdd sg13_hv_pmos w=1u l=0.5u
xmgated_n gated gated_b vss vss sg13_hv_nmos w=0.5u l=0.5u

* Shift down to dvdd
* Two inverters keep good_lv at 0 while vdd is absent. Only the first one's hv gates see vdd,
* so no thin-oxide gate downstream sees more than dvdd.
xmshift_p shifted_b gated dvdd dvdd sg13_hv_pmos w=2u l=0.5u
xmshift_n shifted_b gated vss vss sg13_hv_nmos w=0.5u l=0.5u
xmgood_p good_lv shifted_b dvdd dvdd sg13_hv_pmos w=2u l=0.5u
xmgood_n good_lv shifted_b vss vss sg13_hv_nmos w=1u l=0.5u

* Hold the lines in power-down
* 21 kohm at tt; under 1 fF and 18 pA on pg at ff 125 C while running
xmhold_pg pg run vdd vdd sg13_hv_pmos w=0.5u l=1u
* same as pg, 1 pF on pc
xmhold_pc pc run vdd vdd sg13_hv_pmos w=0.5u l=1u
* 1.7 kohm at tt: 10 pF in 0.04 us, 4 mV against the line's 2.5 uA, 26 pA at ff 125 C
xmhold_nbias nbias runb vss vss sg13_hv_nmos w=2u l=1u
* 4 pF each in under 0.06 us
xmhold_vref vref runb vss vss sg13_hv_nmos w=4u l=0.5u
xmhold_vptat vptat runb vss vss sg13_hv_nmos w=4u l=0.5u

* Bleed the outputs
* Below about 0.65 V of supply no switch is on, and the outputs follow a rising vdd through
* the buffers' capacitances. About 0.45 Mohm each keeps them under 0.1 V with en low, and
* costs the buffers 2.6 uA and at most 2.1 uA while running.
xrbleed_vref vref vss vss rhigh w=0.5u l=150u b=0
xrbleed_vptat vptat vss vss rhigh w=0.5u l=150u b=0

* Add wire loads
cw_latch latch vss 3f
cw_latchb latchb vss 3f
cw_loss loss vss 3f
cw_tap tap vss 5f
cw_stage stage vss 3f
cw_high high vss 3f
.ends filtemp_enable
