filtemp supply current in power-down after en falls, or after dvdd falls while running
.include $ROOT/blocks/filtemp.sp
.include $ROOT/blocks/ctrl_cosim.sp
.options klu noinit

* The macro starts running. At 1 us either en falls with a 1 ns edge (dvdd_lost = 0), or
* dvdd falls to 0 V over 1 us with en following it from a gate in the dvdd domain
* (dvdd_lost = 1). The macro's current is read from 100 to 104 us after the fall. Each output
* loads the ADC's 4 pF sampling capacitor, whose switching has no part in power-down, and clk
* is held low, as an SoC would gate it.
.param dvdd_lost=0 fall_time=1u
.param en_edge={dvdd_lost ? 1u : 1n} dvdd_end={dvdd_lost ? 0 : dvdd}
.csparam stop = {fall_time + 104u}
.csparam read_at = {fall_time + 104u - 10n}
.csparam read_from = {fall_time + 100u}
.csparam case = {dvdd_lost}
vdd vdd 0 {vdd}
vdvdd dvdd_source 0 pwl(0 {dvdd} {fall_time} {dvdd} {fall_time + 1u} {dvdd_end})
rdvdd dvdd_source dvdd 1
ven en_source 0 pwl(0 {dvdd} {fall_time} {dvdd} {fall_time + en_edge} 0)
ren en_source en 1k
vclk clk 0 0
cready ready 0 5f
xdut vdd dvdd 0 en clk ready vref vptat filtemp
xcvref vref 0 cap_cmim w=51.6u l=51.6u
xcvptat vptat 0 cap_cmim w=51.6u l=51.6u

.save i(vdd) v(vref) v(vptat) v(xdut.xanalog.run) v(xdut.xanalog.pg) v(xdut.xanalog.pc) v(xdut.xanalog.nbias)
.save v(xdut.xanalog.vref_core) v(xdut.xanalog.ptat_core) v(xdut.xanalog.xbuffer_vref.xcore.stage1)
.save v(xdut.xanalog.xbuffer_vptat.xcore.stage1)

.control
tran 5n $&stop 0 50n
let start_core = v(xdut.xanalog.vref_core)[0]
let start_ptat = v(xdut.xanalog.ptat_core)[0]
echo "state: vref_core=$&start_core ptat_core=$&start_ptat"

* Read the current and the lines that power-down holds
meas tran idd_average avg i(vdd) from=$&read_from to=$&stop
meas tran idd_early find i(vdd) at=4u
let idd_na = -idd_average * 1e9
let idd_3us_ua = -idd_early * 1e6
meas tran run_end find v(xdut.xanalog.run) at=$&read_at
meas tran pg_end find v(xdut.xanalog.pg) at=$&read_at
meas tran pc_end find v(xdut.xanalog.pc) at=$&read_at
meas tran nbias_end find v(xdut.xanalog.nbias) at=$&read_at
meas tran stage1_vref find v(xdut.xanalog.xbuffer_vref.xcore.stage1) at=$&read_at
meas tran stage1_vptat find v(xdut.xanalog.xbuffer_vptat.xcore.stage1) at=$&read_at
meas tran vref_end find v(vref) at=$&read_at
meas tran vptat_end find v(vptat) at=$&read_at
echo "powerdown: case=$&case idd_na=$&idd_na idd_3us_ua=$&idd_3us_ua run=$&run_end pg=$&pg_end pc=$&pc_end nbias=$&nbias_end stage1_vref=$&stage1_vref stage1_vptat=$&stage1_vptat vref=$&vref_end vptat=$&vptat_end"
.endc
.end
