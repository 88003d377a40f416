filtemp start-up with an amplifier offset of either sign
.include $ROOT/blocks/filtemp.sp
.include $ROOT/benches/adc_load.sp

* Supply ramp of 10 us, or the zero-current state at full supply (PMOS gate lines forced to vdd)
.param v_start=0 ramp_s=10u pg_start=0
vdd vdd 0 pwl(0 {v_start} {ramp_s} {vdd})
xdut vdd 0 vref vptat filtemp
xload_vref vref sample_vref vdd 0 adc_load
xload_vptat vptat sample_vptat vdd 0 adc_load
.ic v(xdut.pg)={pg_start} v(xdut.pc)={pg_start} v(xdut.xamp.na)={pg_start}
.save v(sample_vref) v(sample_vptat) v(vdd)

.control
* Shift the threshold of the pair device on node a by +-1 mV, several sigma of the pair
foreach shift 1m -1m
  alter @n.xdut.xcore.xmpa.nsg13_hv_pmos[delvto] = $shift
  alterparam v_start=0
  alterparam ramp_s=10u
  alterparam pg_start=0
  reset
  alter @n.xdut.xcore.xmpa.nsg13_hv_pmos[delvto] = $shift
  tran 5n 40u
  meas tran vref_end find v(sample_vref) at=39.4985u
  meas tran vptat_end find v(sample_vptat) at=39.4985u
  meas tran vref_20 find v(sample_vref) at=20.4985u
  echo "ramp shift=$shift: vref_20us=$&vref_20 vref_40us=$&vref_end vptat_40us=$&vptat_end"
  meas tran supply find v(vdd) at=30u
  alterparam v_start=$&supply
  alterparam ramp_s=1n
  alterparam pg_start=$&supply
  reset
  alter @n.xdut.xcore.xmpa.nsg13_hv_pmos[delvto] = $shift
  tran 5n 40u
  meas tran vref_end find v(sample_vref) at=39.4985u
  meas tran vptat_end find v(sample_vptat) at=39.4985u
  meas tran vref_20 find v(sample_vref) at=20.4985u
  echo "dead shift=$shift: vref_20us=$&vref_20 vref_40us=$&vref_end vptat_40us=$&vptat_end"
end
.endc
.end
