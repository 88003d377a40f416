* filtemp reference scaler

* Two-stage amplifier, PMOS pair into an NMOS mirror, NMOS common-source output.
* The output stage is NMOS because the mirror holds the first-stage output near
* one NMOS Vgs, far below the gate level a PMOS output device would need.
.subckt filtemp_scaler_amplifier vdd vss inp inn out nbias

* Bias from nbias
* 1/8 of the nbias diode, 0.31 uA/um at L=4u is gm/ID 10 at 27 C (gm/ID table), 0.31 uA at tt
xmref pbias nbias vss vss sg13_hv_nmos w=1u l=4u ng=1
* 0.078 uA/um at L=4u is gm/ID 11 at 27 C (gm/ID table), strong enough for a 22-finger mirror
xmpbias pbias pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* Input stage
* 8 fingers of the bias diode, 2.5 uA at tt, Vds - Vdsat 0.71 V at slow_cold
xmtail tail pbias vdd vdd sg13_hv_pmos w=32u l=4u ng=8
* 0.0156 uA/um at L=4u is gm/ID 18 at 27 C (gm/ID table), 320 um^2 keeps the pair's share of offset at 0.36 mV sigma
xmin first inp tail vdd sg13_hv_pmos w=80u l=4u ng=8
xmfb mirror inn tail vdd sg13_hv_pmos w=80u l=4u ng=8
* 0.31 uA/um at L=20u is below gm/ID 6 at 27 C (gm/ID table), so load mismatch is divided by the gm ratio of 0.28
xmmirror mirror mirror vss vss sg13_hv_nmos w=4u l=20u ng=1
* same device, Vds - Vdsat 0.48 V at slow_cold and 0.16 V at fast_hot
xmload first mirror vss vss sg13_hv_nmos w=4u l=20u ng=1

* Output stage
* 0.38 uA/um at L=1u is past gm/ID 15 at 27 C (gm/ID table), 50 uS for the output pole at 3 uA
xmdrive out first vss vss sg13_hv_nmos w=8u l=1u ng=2
* 14 fingers of the bias diode, 4.4 uA at tt of which 1.4 uA feeds the divider, Vds - Vdsat 1.7 V at slow_cold
xmsource out pbias vdd vdd sg13_hv_pmos w=56u l=4u ng=14

* Miller compensation with nulling resistor
* About 80 kohm puts the zero near the unity-gain frequency and gives back the phase of the mirror pole.
xrzero first zero vss rppd w=1u l=75u b=3
* 0.87 pF, bottom plate on out
xccomp zero out cap_cmim w=24u l=24u

* Wire loads
cw_pbias pbias vss 6f
cw_tail tail vss 4f
cw_mirror mirror vss 3f
cw_first first vss 4f
cw_zero zero vss 2f
.ends filtemp_scaler_amplifier

* Feedback divider, Rtop/Rb = 1/8 from nine equal rppd units of 93 kohm
* fraction, four units above vss, biases the curvature correction at 4/9 of out
.subckt filtemp_scaler_divider out tap fraction vss
xrtop out tap vss rppd w=1u l=90u b=3
xrb1 tap b1 vss rppd w=1u l=90u b=3
xrb2 b1 b2 vss rppd w=1u l=90u b=3
xrb3 b2 b3 vss rppd w=1u l=90u b=3
xrb4 b3 fraction vss rppd w=1u l=90u b=3
xrb5 fraction b5 vss rppd w=1u l=90u b=3
xrb6 b5 b6 vss rppd w=1u l=90u b=3
xrb7 b6 b7 vss rppd w=1u l=90u b=3
xrb8 b7 vss vss rppd w=1u l=90u b=3

* Speed-up capacitor across Rtop
* 5.8 pF, about 8 times the pair gate capacitance, so the tap follows out without the
* 80 kohm source resistance of the tap adding a pole near the crossover.
xcspeed tap out cap_cmim w=62u l=62u

* Wire loads
cw_tap tap vss 5f
.ends filtemp_scaler_divider

* Scaler, out = 1.125 * in
.subckt filtemp_scaler vdd vss in out nbias fraction
xamplifier vdd vss in tap out nbias filtemp_scaler_amplifier
xdivider out tap fraction vss filtemp_scaler_divider
.ends filtemp_scaler
