* filtemp PTAT mirror

.subckt filtemp_mirror vdd pg pc vref_core ptat_core

* Source resistors: one rppd unit of 6 segments each, so the ratio is set by rppd matching
* 5 uA x 73 kohm = 0.36 V, gm*Rs = 2.4 with gm = 33 uS; drawn over an n-well at vdd
xrp1 vdd sp1 vdd rppd w=1u l=46u b=5
xrp2 vdd sp2 vdd rppd w=1u l=46u b=5
xrc vdd sc vdd rppd w=1u l=46u b=5

* Pass device, two units into the core
* 200 um^2 each for the copy ratio; 5 uA at 0.2 uA/um is gm/ID 6.5 at 27 C (gm/ID table, L=8u)
xmp1 dp1 pg sp1 vdd sg13_hv_pmos w=25u l=8u
xmp2 dp2 pg sp2 vdd sg13_hv_pmos w=25u l=8u
* Cascodes at the same density as the bias stack's upper device
xmpc1 vref_core pc dp1 vdd sg13_hv_pmos w=25u l=4u
xmpc2 vref_core pc dp2 vdd sg13_hv_pmos w=25u l=4u

* Copy, one unit into RL
xmc dc pg sc vdd sg13_hv_pmos w=25u l=8u
xmcc ptat_core pc dc vdd sg13_hv_pmos w=25u l=4u
.ends filtemp_mirror
