* filtemp error amplifier

.subckt filtemp_amp vdd vss tail da db pg pc nbias sense

* Tail, 1.5 mirror units from pg
xrt vdd st vdd rppd w=1u l=46u b=3
xmt tail pg st vdd sg13_hv_pmos w=37.5u l=8u

* NMOS mirror load, long for offset
* 3.75 uA at 0.19 uA/um is gm/ID 7 at 27 C (gm/ID table, L=8u)
xmla da da vss vss sg13_hv_nmos w=20u l=8u
xmlb db da vss vss sg13_hv_nmos w=20u l=8u

* Second stage, same density as the load so that db sits at V(da)
xm2 pg db vss vss sg13_hv_nmos w=26.5u l=8u
xr2 vdd s2 vdd rppd w=1u l=46u b=5
xm2l pg na s2 vdd sg13_hv_pmos w=25u l=8u

* Miller network
xrz pg pgz vss rppd w=1u l=46u b=2
* 1024 um2 of cap_cmim (1.5 pF) puts the core loop's crossover near 450 kHz with 74 deg of margin
* at tt 27 C. With 256 um2 it crossed at 1.4 MHz with -10 deg, and the macro rang up under the
* sampling loads.
xcc pgz db cap_cmim w=32u l=32u

* Bias line nbias, half a mirror unit from pg
xrn vdd sn vdd rppd w=1u l=46u b=11
xmn nbias pg sn vdd sg13_hv_pmos w=12.5u l=8u
xmnd nbias nbias vss vss sg13_hv_nmos w=8u l=4u ng=2

* Load reference for the second stage, a fifth of a mirror unit
xmas na nbias vss vss sg13_hv_nmos w=3.2u l=4u
xra vdd sa vdd rppd w=1u l=46u b=29
xma na na sa vdd sg13_hv_pmos w=5u l=8u

* Cascode line: the 0.96 V rppd drop sets the mirror's Vsd
* xmb runs at the cascodes' density with the same source potential, so their body effect matches
xmbs pc nbias vss vss sg13_hv_nmos w=8u l=4u ng=2
xrx vdd sx vdd rppd w=1u l=46u b=31
xmb pc pc sx vdd sg13_hv_pmos w=12.5u l=4u

* Start-up sense copy, 0.4 of a mirror unit
xrs vdd ss vdd rppd w=1u l=46u b=14
xms sense pg ss vdd sg13_hv_pmos w=10u l=8u

* Wire loads
cw_tail tail vdd 10f
cw_pg pg vss 30f
cw_na na vdd 5f
cw_pc pc vdd 10f
cw_nbias nbias vss 10f
.ends filtemp_amp
