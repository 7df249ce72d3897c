regulated mirror gain at 1 uA, one mismatch sample a run
.param iph=1u vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/timing.spice
.include $ROOT/benches/reset_drive.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iph pd 0 {iph}

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam release={trelease}
.csparam edge_to_strobe={tes}
.csparam window={twin}
.csparam vmid_dig={vdig/2}
.control
set num_threads=1
let tstop = release + 0.4u + edge_to_strobe
tran 50n $&tstop 0 50n
let t_start = -1
meas tran t_start when v(rst)=$&vmid_dig fall=1
let t_edge = -1
meas tran t_edge when v(edge)=$&vmid_dig rise=1 from=$&t_start
if t_start lt 0 or t_edge lt 0
  echo error: no comparator edge after the release
  quit 1
end
let t_to = t_edge + edge_to_strobe
let t_from = t_to - window
let icol = 1
meas tran icol avg i(vcol_src) from=$&t_from to=$&t_to
if icol gt 0.5
  echo error: no column reading
  quit 1
end
let gain_error_pct = (icol / 1u - 1) * 100
print gain_error_pct
.endc
.end
