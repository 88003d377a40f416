core loop operating point over temperature
.include $ROOT/blocks/core.sp
.include $ROOT/blocks/error_amp.sp
.include $ROOT/blocks/ptat_mirror.sp
.include $ROOT/blocks/startup.sp

vdd vdd 0 {vdd}
xcore vref_core ptat_core tail da db 0 filtemp_core
xamp vdd 0 tail da db pg pc nbias sense filtemp_amp
xmirror vdd pg pc vref_core ptat_core filtemp_mirror
xstartup vdd 0 pg sense vdd 0 startup_good filtemp_startup
.nodeset v(pg)={vdd-1.55} v(vref_core)=1.05 v(ptat_core)=0.7 v(xamp.na)={vdd-0.76} v(xamp.mirror)={vdd-1.0} v(xamp.cascode)=1.1 v(xamp.sink)=0.88 v(pc)=1.4 v(tail)=1.3 v(xcore.a)=0.63 v(xcore.b)=0.63 v(xcore.c)=0.57 v(da)=0.45 v(db)=0.45 v(nbias)=0.75
.option method=gear reltol=1e-4

.control
foreach t -40 27 125
  option temp=$t
  op
  let off = (v(xcore.a)-v(xcore.b))*1e3
  let idd = -i(vdd)*1e6
  let isense = @n.xamp.xms.nsg13_hv_pmos[ids]*1e6
  echo "T=$t vref_core=$&v(vref_core) ptat_core=$&v(ptat_core) pg=$&v(pg) pc=$&v(pc) tail=$&v(tail) da=$&v(da) db=$&v(db) nbias=$&v(nbias) va-vb_mV=$&off idd=$&idd isense=$&isense"
  let m1 = @n.xmirror.xmp1.nsg13_hv_pmos[vds]-@n.xmirror.xmp1.nsg13_hv_pmos[vdss]
  let m2 = @n.xmirror.xmpc1.nsg13_hv_pmos[vds]-@n.xmirror.xmpc1.nsg13_hv_pmos[vdss]
  let m3 = @n.xmirror.xmcc.nsg13_hv_pmos[vds]-@n.xmirror.xmcc.nsg13_hv_pmos[vdss]
  let m4 = @n.xamp.xmt.nsg13_hv_pmos[vds]-@n.xamp.xmt.nsg13_hv_pmos[vdss]
  let m5 = @n.xcore.xmpa.nsg13_hv_pmos[vds]-@n.xcore.xmpa.nsg13_hv_pmos[vdss]
  let m6 = @n.xamp.xmsa.nsg13_hv_nmos[vds]-@n.xamp.xmsa.nsg13_hv_nmos[vdss]
  let m7 = @n.xamp.xmca.nsg13_hv_nmos[vds]-@n.xamp.xmca.nsg13_hv_nmos[vdss]
  let m8 = @n.xamp.xmtb.nsg13_hv_pmos[vds]-@n.xamp.xmtb.nsg13_hv_pmos[vdss]
  let m9 = @n.xamp.xm2.nsg13_hv_pmos[vds]-@n.xamp.xm2.nsg13_hv_pmos[vdss]
  let m10 = @n.xamp.xm2s.nsg13_hv_nmos[vds]-@n.xamp.xm2s.nsg13_hv_nmos[vdss]
  let m11 = @n.xamp.xmbs.nsg13_hv_nmos[vds]-@n.xamp.xmbs.nsg13_hv_nmos[vdss]
  let m12 = @n.xamp.xmf.nsg13_hv_pmos[vds]-@n.xamp.xmf.nsg13_hv_pmos[vdss]
  echo "  margins pass=$&m1 cas=$&m2 copycas=$&m3 tail=$&m4 pair=$&m5 sink=$&m6 fold=$&m7 top=$&m8 drive=$&m9 load2=$&m10 casbias=$&m11 foldcopy=$&m12"
  echo "  levels na=$&v(xamp.na) mirror=$&v(xamp.mirror) cascode=$&v(xamp.cascode) sink=$&v(xamp.sink)"
  echo "  ids pass=$&@n.xmirror.xmp1.nsg13_hv_pmos[ids] tail=$&@n.xamp.xmt.nsg13_hv_pmos[ids] sink=$&@n.xamp.xmsa.nsg13_hv_nmos[ids] fold=$&@n.xamp.xmca.nsg13_hv_nmos[ids] st2=$&@n.xamp.xm2.nsg13_hv_pmos[ids] load2=$&@n.xamp.xm2s.nsg13_hv_nmos[ids] nb=$&@n.xamp.xmnd.nsg13_hv_nmos[ids] ref=$&@n.xamp.xmf.nsg13_hv_pmos[ids]"
end
.endc
.end
