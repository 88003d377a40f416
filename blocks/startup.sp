* filtemp start-up

.subckt filtemp_startup vdd vss pg sense

* Sense the core current on a degenerated diode
* The detector below outruns twice the replica once the drop on the rppd string reaches a
* few thermal voltages, so the release threshold goes as VT/R like the core current itself.
* 16 fingers of 4u/1u: 0.005 uA/um at the 0.33 uA threshold at -40 C, gm/ID 38 of a 43 peak (gm/ID table, L=1u)
xmdiode sense sense degen vss sg13_hv_nmos w=64u l=1u ng=16
* eleven units of the core resistor family, about 119 kohm at typical
xrdegen1 degen tap1 vss rppd w=1u l=42u b=0
xrdegen2 tap1 tap2 vss rppd w=1u l=42u b=0
xrdegen3 tap2 tap3 vss rppd w=1u l=42u b=0
xrdegen4 tap3 tap4 vss rppd w=1u l=42u b=0
xrdegen5 tap4 tap5 vss rppd w=1u l=42u b=0
xrdegen6 tap5 tap6 vss rppd w=1u l=42u b=0
xrdegen7 tap6 tap7 vss rppd w=1u l=42u b=0
xrdegen8 tap7 tap8 vss rppd w=1u l=42u b=0
xrdegen9 tap8 tap9 vss rppd w=1u l=42u b=0
xrdegen10 tap9 tap10 vss rppd w=1u l=42u b=0
xrdegen11 tap10 vss vss rppd w=1u l=42u b=0

* Compare detector and replica
* 4 diode fingers on the degenerated source, so it carries a quarter of the sense current
xmreplica replica sense degen vss sg13_hv_nmos w=16u l=1u ng=4
* one diode finger with its source at vss: 0.08 uA/um at the -40 C threshold, gm/ID 29 (gm/ID table, L=1u)
xmdetect detect sense vss vss sg13_hv_nmos w=4u l=1u
* opens the replica path after release, which gives the hysteresis and leaves only the bleed current
xmswitch mirror kick replica vss sg13_hv_nmos w=1u l=1u
* gain of 2 onto detect: 0.055 uA/um at the -40 C threshold, gm/ID 14 (gm/ID table, L=4u)
xmmirror mirror mirror vdd vdd sg13_hv_pmos w=2u l=4u
* two fingers of the mirror device
xmcopy detect mirror vdd vdd sg13_hv_pmos w=4u l=4u ng=2

* Bleed detect towards vdd
* Holds detect high with zero sense current, so the dead macro always sees the pull-down on.
* 400u of channel with the gate at vss gives 71 to 76 nA over the three corners.
xmbleed1 bleed1 vss vdd vdd sg13_hv_pmos w=0.3u l=100u
xmbleed2 bleed2 vss bleed1 vdd sg13_hv_pmos w=0.3u l=100u
xmbleed3 bleed3 vss bleed2 vdd sg13_hv_pmos w=0.3u l=100u
xmbleed4 detect vss bleed3 vdd sg13_hv_pmos w=0.3u l=100u

* Buffer detect onto the pull-down gate
* long channels limit the crowbar current while detect crosses mid-rail
xmfirstp ready detect vdd vdd sg13_hv_pmos w=0.5u l=40u
xmfirstn ready detect vss vss sg13_hv_nmos w=0.5u l=20u
* drives only the pull-down and switch gates, about 60 fF
xmsecondp kick ready vdd vdd sg13_hv_pmos w=0.5u l=16u
xmsecondn kick ready vss vss sg13_hv_nmos w=0.5u l=8u

* Pull pg down
* 31 uA at slow_cold with pg at vdd - 0.3 V, 4 pA off at fast_hot (proof testbench)
xmpull pg kick vss vss sg13_hv_nmos w=1u l=10u

* Add wire loads
cw_degen degen vss 3f
cw_replica replica vss 2f
cw_mirror mirror vss 3f
cw_detect detect vss 4f
cw_ready ready vss 3f
cw_kick kick vss 5f

.ends filtemp_startup
