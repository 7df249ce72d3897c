saturation margins of the direct path at 10 uA, from the schematic
.param iph=10u vcol=2.5 lowend=0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/timing.spice
.include $ROOT/benches/reset_drive.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iph pd 0 {iph}

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam vcol_now={vcol}
.csparam lowend_run={lowend}
.csparam release={trelease}
.csparam edge_to_strobe={tes}
.csparam window={twin}
.csparam vmid={vdig/2}
.control
set num_threads=1
let tstop = release + 0.2u + 1.6 * 72f / 10u + edge_to_strobe
tran 5n $&tstop 0 5n
let t_start = -1
meas tran t_start when v(rst)=$&vmid fall=1
let t_edge = -1
meas tran t_edge when v(edge)=$&vmid rise=1 from=$&t_start
if t_start lt 0 or t_edge lt 0
  echo error: no comparator edge after the release
  quit 1
end

* drain-source voltage over the saturation voltage, at the strobe, in mV
let margin_m1_mv = (abs(@n.xch.xfvf.xm1.nsg13_hv_pmos[vds]) - abs(@n.xch.xfvf.xm1.nsg13_hv_pmos[vdss])) * 1000
let margin_m2_mv = (abs(@n.xch.xmirror.xm2.nsg13_hv_pmos[vds]) - abs(@n.xch.xmirror.xm2.nsg13_hv_pmos[vdss])) * 1000
let margin_m3_mv = (abs(@n.xch.xmirror.xm3.nsg13_hv_pmos[vds]) - abs(@n.xch.xmirror.xm3.nsg13_hv_pmos[vdss])) * 1000
let margin_m4_mv = (abs(@n.xch.xmirror.xm4.nsg13_hv_pmos[vds]) - abs(@n.xch.xmirror.xm4.nsg13_hv_pmos[vdss])) * 1000
let margin_sink_cascode_mv = (@n.xch.xmirror.xmcs.nsg13_hv_nmos[vds] - @n.xch.xmirror.xmcs.nsg13_hv_nmos[vdss]) * 1000
let margin_sink_fixed_mv = (@n.xch.xmirror.xmbf.nsg13_hv_nmos[vds] - @n.xch.xmirror.xmbf.nsg13_hv_nmos[vdss]) * 1000
let margin_sink_held_mv = (@n.xch.xmirror.xmbh.nsg13_hv_nmos[vds] - @n.xch.xmirror.xmbh.nsg13_hv_nmos[vdss]) * 1000
let margin_fvf_top_mv = (@n.xch.xfvf.xmtf.nsg13_hv_nmos[vds] - @n.xch.xfvf.xmtf.nsg13_hv_nmos[vdss]) * 1000
let margin_fvf_cascode_mv = (@n.xch.xfvf.xmcf.nsg13_hv_nmos[vds] - @n.xch.xfvf.xmcf.nsg13_hv_nmos[vdss]) * 1000
let margin_fvf_sink_mv = (@n.xch.xfvf.xmbf.nsg13_hv_nmos[vds] - @n.xch.xfvf.xmbf.nsg13_hv_nmos[vdss]) * 1000
meas tran w_end find v(xch.xmirror.w) at=$&tstop
meas tran col_end find v(col) at=$&tstop
meas tran x_end find v(xch.x) at=$&tstop
meas tran pd_end find v(pd) at=$&tstop
let s4_drop_mv = abs(w_end - col_end) * 1000
let s1_drop_mv = abs(x_end - pd_end) * 1000
print margin_m1_mv
print margin_m2_mv
print margin_m3_mv
print margin_m4_mv
print margin_sink_cascode_mv
print margin_sink_fixed_mv
print margin_sink_held_mv
print margin_fvf_top_mv
print margin_fvf_cascode_mv
print margin_fvf_sink_mv
print s4_drop_mv
print s1_drop_mv
.endc
.end
