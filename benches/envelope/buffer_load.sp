filtemp buffer loop gains against the capacitance on each output between samples
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/envelope/buffers_open.sp

* Between samples the track switch is open, so each output carries only the capacitance
* that the integrator hangs on it
vdd vdd 0 {vdd}
xdut vdd 0 vref vptat filtemp_buffers_open
cload_vref vref 0 1p
cload_vptat vptat 0 1p

.control
op
echo "state: vref_core=$&v(xdut.vref_core) ptat_core=$&v(xdut.ptat_core)"

foreach load 1p 2p 5p 7p 10p 12p 15p 17p 20p 25p 30p 50p 100p
  alter cload_vref = $load
  alter cload_vptat = $load
  foreach output vref vptat
    * Inject a voltage: T_v = -v(drive)/v(load)
    alter v.xdut.vinj_{$output}_buffer acmag = 1
    ac dec 20 1k 1g
    let tv = -v(xdut.{$output}_buffer_drive) / v(xdut.{$output}_buffer_load)
    set voltage_plot = $curplot
    alter v.xdut.vinj_{$output}_buffer acmag = 0

    * Inject a current into the load side: T_i = i(vinj)/(1 - i(vinj))
    alter i.xdut.iinj_{$output}_buffer acmag = 1
    ac dec 20 1k 1g
    let ti = i(v.xdut.vinj_{$output}_buffer) / (1 - i(v.xdut.vinj_{$output}_buffer))
    alter i.xdut.iinj_{$output}_buffer acmag = 0

    * Combine both: T = (T_v T_i - 1) / (T_v + T_i + 2)
    let loop_gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
    let gain_db = db(loop_gain)
    let phase_deg = 180 / pi * cph(loop_gain)
    meas ac unity_hz when gain_db=0 fall=1
    meas ac phase_at_unity find phase_deg at=unity_hz
    let margin = 180 + phase_at_unity
    let farad = $load
    echo "margin_$output: load_f=$&farad unity_hz=$&unity_hz margin_deg=$&margin"
    destroy all
  end
end
.endc
.end
