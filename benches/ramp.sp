filtemp outputs during a supply ramp with en low, and the current with dvdd absent
.include $ROOT/blocks/filtemp.sp
.include $ROOT/blocks/ctrl_cosim.sp
.options klu noinit

* vdd rises from 0 V over 10 us with en low, and dvdd either up (dvdd_absent = 0) or never
* up (dvdd_absent = 1). The outputs are left unloaded, as behind an ADC whose sampling switch
* is still open, which leaves them most exposed to the supply through the buffers'
* capacitances. The macro's current is read from 100 to 104 us after the ramp. With
* en_high = 1 the macro runs through the ramp instead, for the outputs' peak.
.param dvdd_absent=0 ramp_time=10u en_high=0
.param dvdd_level={dvdd_absent ? 0 : dvdd}
.csparam stop = {ramp_time + 104u}
.csparam read_from = {ramp_time + 100u}
.csparam case = {dvdd_absent}
vdd vdd 0 pwl(0 0 {ramp_time} {vdd})
vdvdd dvdd_source 0 {dvdd_level}
rdvdd dvdd_source dvdd 1
ven en_source 0 {en_high ? dvdd_level : 0}
ren en_source en 1k
vclk clk 0 0
cready ready 0 5f
xdut vdd dvdd 0 en clk ready vref vptat filtemp

.save i(vdd) v(vref) v(vptat) v(xdut.xanalog.run)

.control
tran 5n $&stop 0 50n
meas tran vref_peak max v(vref)
meas tran vptat_peak max v(vptat)
meas tran run_peak max v(xdut.xanalog.run)
meas tran idd_average avg i(vdd) from=$&read_from to=$&stop
meas tran vref_end find v(vref) at=$&read_from
meas tran vptat_end find v(vptat) at=$&read_from
let idd_na = -idd_average * 1e9
echo "ramp: case=$&case vref_peak=$&vref_peak vptat_peak=$&vptat_peak run_peak=$&run_peak idd_na=$&idd_na vref_end=$&vref_end vptat_end=$&vptat_end"
.endc
.end
