* filtemp curvature correction

* The linear reading bows upwards at both ends of the range. This stage takes a current
* from ptat_core that stays below a nanoampere up to 0 C and then grows with the falling
* Vbe of its own npn13G2, to about 66 nA at 125 C at tt, so VPTAT loses about 9 mV at the
* hot end and the bow flattens. Its base sits at 4/9 of the scaled reference, so a corner
* with a low Vbe (bcs npn13G2) draws more of it, where the linear reading reads high.
.subckt filtemp_curvature ptat_core bias vss

* Sink device
* One device: with four in parallel the macro's operating point ran into NaN and failed
* at fast_hot 50 C and on two mismatch samples. The kit's 10% area spread then moves the
* sink by 10%.
* selft=0: at most 0.1 uA at under 1 V, below 0.1 uW
xq1 ptat_core bias emitter vss npn13G2 Nx=1 selft=0

* Emitter degeneration
* fifteen units of the scaler's rppd unit, about 1.4 Mohm: the sink grows as an exponential
* below a few tens of nA and then about linearly with the falling Vbe, close to the bow's shape
xre1 emitter e1 vss rppd w=1u l=90u b=3
xre2 e1 e2 vss rppd w=1u l=90u b=3
xre3 e2 e3 vss rppd w=1u l=90u b=3
xre4 e3 e4 vss rppd w=1u l=90u b=3
xre5 e4 e5 vss rppd w=1u l=90u b=3
xre6 e5 e6 vss rppd w=1u l=90u b=3
xre7 e6 e7 vss rppd w=1u l=90u b=3
xre8 e7 e8 vss rppd w=1u l=90u b=3
xre9 e8 e9 vss rppd w=1u l=90u b=3
xre10 e9 e10 vss rppd w=1u l=90u b=3
xre11 e10 e11 vss rppd w=1u l=90u b=3
xre12 e11 e12 vss rppd w=1u l=90u b=3
xre13 e12 e13 vss rppd w=1u l=90u b=3
xre14 e13 e14 vss rppd w=1u l=90u b=3
xre15 e14 vss vss rppd w=1u l=90u b=3

* Wire loads
cw_emitter emitter vss 5f
.ends filtemp_curvature
