* ADC sampling load

* Track time and sampling capacitor side of the operating envelope. A testbench, or
* signoff's --at, can set them again after this line.
.param track_time=500n sample_side=51.6u

* The clock is high at t = 0, so an operating point (and every .ac run) sees the
* track switch closed with the 4 pF connected. Track is the first 500 ns of each
* 1 us period. The clock starts to fall at k*1us + 500 ns and the track gate
* starts to fall about 1 ns later at every corner, so testbenches sample
* v(xload.sample) at k*1us + 498.5 ns.

.subckt adc_load in sample vdd vss

* clock with source resistance and 5 ns edges
* The low phase is worked out in whole nanoseconds because this form gives the same
* value as the literal 495n, which keeps every existing testbench on its time points.
vclock clock_source vss pulse({vdd} 0 {track_time} 5n 5n {(995 - track_time / 1n) * 1n} 1u)
rclock clock_source clock 1k

* buffered clock and its complement
xmclock_p1 clock_n clock vdd vdd sg13_hv_pmos w=2u l=0.5u
xmclock_n1 clock_n clock vss vss sg13_hv_nmos w=1u l=0.5u
xmclock_p2 clock_p clock_n vdd vdd sg13_hv_pmos w=2u l=0.5u
xmclock_n2 clock_p clock_n vss vss sg13_hv_nmos w=1u l=0.5u

* non-overlap latch: track = nor(clock_n, reset_late), reset = nor(clock_p, track_late)
xmtrack_pa track_mid clock_n vdd vdd sg13_hv_pmos w=4u l=0.5u
xmtrack_pb track_nor reset_late track_mid vdd sg13_hv_pmos w=4u l=0.5u
xmtrack_na track_nor clock_n vss vss sg13_hv_nmos w=1u l=0.5u
xmtrack_nb track_nor reset_late vss vss sg13_hv_nmos w=1u l=0.5u
xmreset_pa reset_mid clock_p vdd vdd sg13_hv_pmos w=4u l=0.5u
xmreset_pb reset_nor track_late reset_mid vdd sg13_hv_pmos w=4u l=0.5u
xmreset_na reset_nor clock_p vss vss sg13_hv_nmos w=1u l=0.5u
xmreset_nb reset_nor track_late vss vss sg13_hv_nmos w=1u l=0.5u

* release the other phase only after this gate has fallen, plus two slow inverters
xmtrack_d1p track_d1 track_gate vdd vdd sg13_hv_pmos w=1u l=1u
xmtrack_d1n track_d1 track_gate vss vss sg13_hv_nmos w=0.5u l=1u
xmtrack_d2p track_late track_d1 vdd vdd sg13_hv_pmos w=1u l=1u
xmtrack_d2n track_late track_d1 vss vss sg13_hv_nmos w=0.5u l=1u
xmreset_d1p reset_d1 reset_gate vdd vdd sg13_hv_pmos w=1u l=1u
xmreset_d1n reset_d1 reset_gate vss vss sg13_hv_nmos w=0.5u l=1u
xmreset_d2p reset_late reset_d1 vdd vdd sg13_hv_pmos w=1u l=1u
xmreset_d2n reset_late reset_d1 vss vss sg13_hv_nmos w=0.5u l=1u

* gate drivers
xmtrack_g1p track_gate_n track_nor vdd vdd sg13_hv_pmos w=2u l=0.5u
xmtrack_g1n track_gate_n track_nor vss vss sg13_hv_nmos w=1u l=0.5u
xmtrack_g2p track_gate track_gate_n vdd vdd sg13_hv_pmos w=4u l=0.5u
xmtrack_g2n track_gate track_gate_n vss vss sg13_hv_nmos w=2u l=0.5u
xmreset_g1p reset_gate_n reset_nor vdd vdd sg13_hv_pmos w=2u l=0.5u
xmreset_g1n reset_gate_n reset_nor vss vss sg13_hv_nmos w=1u l=0.5u
xmreset_g2p reset_gate reset_gate_n vdd vdd sg13_hv_pmos w=4u l=0.5u
xmreset_g2n reset_gate reset_gate_n vss vss sg13_hv_nmos w=2u l=0.5u

* switches and sampling capacitor
xmtrack in track_gate sample vss sg13_hv_nmos w=20u l=0.5u ng=4
xmreset sample reset_gate vss vss sg13_hv_nmos w=10u l=0.5u ng=2
xcsample sample vss cap_cmim w={sample_side} l={sample_side}

* Hint the switch gates to the track phase
* From zero volts, gmin stepping did not settle the non-overlap latch's loop and every
* operating point with this load fell back on a transient. These two hints on the load
* alone let it solve at every corner; the macro itself needs none.
.nodeset v(track_gate)={vdd} v(reset_gate)=0

.ends adc_load
