* filtemp error amplifier

* The pair in the core folds into NMOS sinks, and cascodes carry its current up to a
* PMOS mirror, so the first stage's output na sits near vdd. The second stage is a PMOS
* from vdd into pg, and the Miller network across it makes pg follow vdd above the
* dominant pole. na keeps its name because the start-up testbenches force it to vdd.
.subckt filtemp_amp vdd vss tail da db pg pc nbias sense

* Tail, 1.5 mirror units from pg
xrt vdd st vdd rppd w=1u l=46u b=3
xmt tail pg st vdd sg13_hv_pmos w=37.5u l=8u

* Fold bias, half a mirror unit into the sink reference
* The sink line must come up about as fast as the tail, so it carries 420 um2 of gate on
* half a unit. With 640 um2 on half a unit the core stayed off for 8 us after a start from
* zero current at tt -40 C (3 us now), and 1900 um2 on a quarter unit never left the
* start-up cycle.
xrf vdd sf vdd rppd w=1u l=46u b=11
xmf sink pg sf vdd sg13_hv_pmos w=12.5u l=8u
xmsr sink sink vss vss sg13_hv_nmos w=5.2u l=16u

* Cascode gate, an eighth of a mirror unit
* A diode at the sink density plus 35 rppd segments (0.30 V at tt 27 C) puts da and db
* 0.14 to 0.26 V above the sinks' Vdsat over the corners and leaves the pair 0.13 V at
* ff 3.6 V 125 C. Each further segment gives the sinks 5 mV at -40 C and takes 8 mV from
* the pair at 125 C. Fed from its own copy, because in series with the sink reference it
* starved the sinks whenever pg ran low.
xrg vdd sg vdd rppd w=1u l=46u b=47
xmg cascode pg sg vdd sg13_hv_pmos w=3.125u l=8u
xrb cascode bottom vss rppd w=1u l=46u b=34
xmgd bottom bottom vss vss sg13_hv_nmos w=1.3u l=16u

* Fold sinks, one mirror unit each
* 5.3 uA at 0.51 uA/um is gm/ID 4.8 at 27 C (gm/ID table, L=16u)
* Each sink's threshold mismatch reaches the input scaled by its gm over the pair's 70 uS.
* At 166 um2 that is 0.2 mV per sink, or 0.9 C of reading spread for both, against
* 1.7 C at 77 um2 and L = 8 um.
xmsa da sink vss vss sg13_hv_nmos w=10.4u l=16u ng=2
xmsb db sink vss vss sg13_hv_nmos w=10.4u l=16u ng=2

* Folding cascodes
* 1.3 uA at 0.13 uA/um is gm/ID 17.6 at 27 C (gm/ID table, L=2u)
xmca mirror cascode da vss sg13_hv_nmos w=10u l=2u
xmcb na cascode db vss sg13_hv_nmos w=10u l=2u

* Top mirror
* 1.3 uA at 0.21 uA/um is gm/ID 5.4 at 27 C (gm/ID table, L=8u), so its share of offset stays small
* A longer mirror loads the mirror node. At 3u/16u the core loop lost 5 deg at fast_hot
* 27 C for 0.02 C less reading spread.
xmta mirror mirror vdd vdd sg13_hv_pmos w=6u l=8u
xmtb na mirror vdd vdd sg13_hv_pmos w=6u l=8u

* Second stage
* The series device, two mirror units wide and gated by pg, caps the pull-up at the current
* the core runs at. Without it the driver threw pg past the working point after each start-up
* pulse, the core collapsed and the start-up fired again (two to three pulses, 14 us at tt).
xm2lim s2 pg vdd vdd sg13_hv_pmos w=50u l=8u ng=2
* 5.3 uA at 0.13 uA/um is gm/ID 11.8 at 27 C (gm/ID table, L=2u), 63 uS against 3.5 pF of gate on pg
xm2 pg na s2 vdd sg13_hv_pmos w=40u l=2u ng=4
* one mirror unit, twice the nbias diode
xm2s pg nbias vss vss sg13_hv_nmos w=16u l=4u ng=4

* Miller network
xrz pg pgz vss rppd w=1u l=46u b=2
* 1024 um2 of cap_cmim (1.5 pF), core loop crossover near 0.5 MHz at tt 27 C
xcc pgz na cap_cmim w=32u l=32u

* Bias line nbias, half a mirror unit from pg
xrn vdd sn vdd rppd w=1u l=46u b=11
xmn nbias pg sn vdd sg13_hv_pmos w=12.5u l=8u
xmnd nbias nbias vss vss sg13_hv_nmos w=8u l=4u ng=2

* Cascode line: the rppd drop sets the mirror's Vsd
* xmb runs at the cascodes' density with the same source potential, so their body effect matches.
* 28 segments (0.86 V at tt 27 C) leave xmbs 0.19 V above Vdsat at ss 3.0 V 125 C and the
* mirror device 0.19 V at -40 C. With 32 segments xmbs sat 3 mV from triode at ss 3.0 V 125 C.
xmbs pc nbias vss vss sg13_hv_nmos w=8u l=4u ng=2
xrx vdd sx vdd rppd w=1u l=46u b=27
xmb pc pc sx vdd sg13_hv_pmos w=12.5u l=4u

* Start-up sense copy, 0.4 of a mirror unit, cascoded like the core's branches
* Without the cascode the copy conducted in a state where pc sat near vdd and cut the core
* off, so the start-up released a dead core (power-up at slow_cold -40 C with 10 pF on nbias).
xrs vdd ss vdd rppd w=1u l=46u b=14
xms dsense pg ss vdd sg13_hv_pmos w=10u l=8u
xmsc sense pc dsense vdd sg13_hv_pmos w=10u l=4u
.ends filtemp_amp
