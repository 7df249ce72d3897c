column settling after the comparator edge in direct mode, for the edge-to-strobe time
.param iph=1u vcol=1.5 lowend=0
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
compose currents values 8n 30n 1u 10u
let settle_max_us = 0
let index = 0
while index lt length(currents)
  let iph_value = currents[index]
  alterparam iph = $&iph_value
  reset
  let tstop = release + 0.2u + 1.6 * 72f / iph_value + 45u
  tran 5n $&tstop 0 5n

  let t_start = -1
  meas tran t_start when v(rst)=$&vmid fall=1
  let t_edge = -1
  meas tran t_edge when v(edge)=$&vmid rise=1 from=$&t_start
  if t_start lt 0 or t_edge lt 0
    echo error: no comparator edge after the release at $&iph_value A
    quit 1
  end

  * final value 40 to 45 us after the edge, then the last time the column is 0.1 nA off it
  let t_from = t_edge + 40u
  let t_to = t_edge + 45u
  meas tran icol_final avg i(vcol_src) from=$&t_from to=$&t_to
  let column_error = abs(i(vcol_src) - icol_final)
  let t_settled = -1
  meas tran t_settled when column_error=0.1n fall=last from=$&t_edge to=$&t_from
  if t_settled lt 0
    let t_settled = t_edge
  end
  let settle_us = (t_settled - t_edge) * 1e6
  echo settle $&iph_value $&vcol_now $&settle_us
  if settle_us gt settle_max_us
    let settle_max_us = settle_us
  end
  let index = index + 1
end
print settle_max_us
.endc
.end
