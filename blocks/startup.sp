* filtemp start-up

.subckt filtemp_startup vdd vss pg sense run runb good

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
* switch off while run is low, a few mV of drop at the bleed current
xmbleed_enable bleed0 runb vdd vdd sg13_hv_pmos w=0.3u l=1u
xmbleed1 bleed1 vss bleed0 vdd sg13_hv_pmos w=0.3u l=100u
xmbleed2 bleed2 vss bleed1 vdd sg13_hv_pmos w=0.3u l=100u
xmbleed3 bleed3 vss bleed2 vdd sg13_hv_pmos w=0.3u l=100u
xmbleed4 detect vss bleed3 vdd sg13_hv_pmos w=0.3u l=100u

* Hold detect high while run is low
* With the bleed off, this keeps the first inverter out of mid-rail, and the pull-down
* engages within 55 ns of run rising.
* minimum device, off while running
xmhold detect run vdd vdd sg13_hv_pmos w=0.3u l=1u

* Buffer detect onto the pull-down gate
* long channels limit the crowbar current while detect crosses mid-rail
xmfirstp ready detect vdd vdd sg13_hv_pmos w=0.5u l=40u
xmfirstn ready detect vss vss sg13_hv_nmos w=0.5u l=20u
* drives only the pull-down and switch gates, about 60 fF
xmsecondp kick ready second vdd sg13_hv_pmos w=0.5u l=16u
xmsecondn kick ready vss vss sg13_hv_nmos w=0.5u l=8u
* The second stage is a NOR with runb, so kick and the pull-down stay off while run is low.
* short devices beside the long pull-up and pull-down, so kick's edges and level are unchanged
xmsecond_enable second runb vdd vdd sg13_hv_pmos w=0.5u l=1u
xmsecond_clear kick runb vss vss sg13_hv_nmos w=0.5u l=1u

* Pull pg down
* 31 uA at slow_cold with pg at vdd - 0.3 V, 4 pA off at fast_hot (proof testbench)
xmpull pg kick vss vss sg13_hv_nmos w=1u l=10u

* Switch the good comparator's supply
* 12 to 18 mV of drop at tt 27 C with the tail and load below
xmenable vdd_run runb vdd vdd sg13_hv_pmos w=1u l=1u

* Compare a tap of the string with the good threshold
* Once the replica is off, the drop at tap6 is the sense current times 5/11 of the string.
* The PMOS pair runs near weak inversion and the mirror below weighs the vss side by 1/8, so
* the pair balances where the tap sits about n VT ln 8 above vss (75 mV at tt 27 C). The
* threshold then goes as VT/R like the core current, and good rises at 64 to 71 % of the
* running current over the corners.
* 1.13 uA at tt 27 C (0.65 to 1.79 uA over the corners), 0.35 V above Vdsat at slow_cold 125 C
xmtail tail vss vdd_run vdd sg13_hv_pmos w=0.5u l=40u
* 0.022 uA/um and gm/ID 25 on the vss side at tt 27 C, 0.75 mV of threshold spread each (kit mismatch model)
* The bulk at vdd lifts the tail to 1.3 V, which keeps the tap side saturated at the gain stage's trip.
xmpair_tap compare tap6 tail vdd sg13_hv_pmos w=48u l=0.75u ng=24
xmpair_vss balance vss tail vdd sg13_hv_pmos w=48u l=0.75u ng=24
* 16 fingers against 2 sets the ratio of 8: 0.017 uA/um, gm/ID 23 at tt 27 C (gm/ID table, L=4u)
xmsink_diode balance balance vss vss sg13_hv_nmos w=64u l=4u ng=16
* 32 um2, so the mirror adds about as much spread as the pair
xmsink_copy compare balance vss vss sg13_hv_nmos w=8u l=4u ng=2
* a quarter finger more pull-down while good is high: the falling threshold sits 5.5 % below the rising one
xmsink_extra compare balance extra vss sg13_hv_nmos w=1u l=4u
xmsink_switch extra good vss vss sg13_hv_nmos w=1u l=1u

* Amplify the comparison
* 0.28 uA/um at the load current, so it trips with compare near 0.62 V at tt 27 C (gm/ID table, L=0.5u)
xmgain level compare vss vss sg13_hv_nmos w=2u l=0.5u
* 0.56 uA at tt 27 C and 0.32 uA at slow_cold 125 C, drawn only while good is low
xmload level vss vdd_run vdd sg13_hv_pmos w=0.5u l=80u
* holds level, and so good, low while run is low
xmlevel_clear level runb vss vss sg13_hv_nmos w=0.5u l=1u

* Buffer level onto good
* long enough to keep each crowbar under 5 uA on a slow crossing, short enough for good to fall within 0.4 us
xmbufferp goodb level vdd vdd sg13_hv_pmos w=0.5u l=10u
xmbuffern goodb level vss vss sg13_hv_nmos w=0.5u l=5u
xmdrivep good goodb vdd vdd sg13_hv_pmos w=0.5u l=10u
xmdriven good goodb vss vss sg13_hv_nmos w=0.5u l=5u

* Add wire loads
cw_degen degen vss 3f
cw_replica replica vss 2f
cw_mirror mirror vss 3f
cw_detect detect vss 4f
cw_ready ready vss 3f
cw_kick kick vss 5f
cw_bleed0 bleed0 vss 2f
cw_second second vss 2f
cw_vdd_run vdd_run vss 5f
cw_tail tail vss 3f
cw_compare compare vss 3f
cw_balance balance vss 3f
cw_extra extra vss 2f
cw_level level vss 3f
cw_goodb goodb vss 3f

.ends filtemp_startup
