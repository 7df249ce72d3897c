direct-mode reading of the whole channel, 8 nA to 10 uA
.param iph=1u vcol=1.5 lowend=0 points=0 sweep=0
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
.csparam points_run={points}
.csparam sweep_run={sweep}
.csparam release={trelease}
.csparam edge_to_strobe={tes}
.csparam window={twin}
.csparam edge_to_early={tearly}
.csparam early_window={twin_early}
.csparam vmid={vdig/2}
.control
set num_threads=1
* the low end alone, for the mismatch run; the model's agreement takes the ends,
* the handover and points between those of the fit
let shift_run = 0
if lowend_run gt 0.5
  compose currents values 8n 20n 30n
else
  compose currents values 8n 20n 100n 1u 10u
  * at a column end the last frame reads 8 nA again with the column at the other
  if abs(vcol_now - 1.5) gt 0.9
    compose currents values 8n 20n 100n 1u 10u 8n
    let shift_run = 1
  end
end
if points_run gt 0.5
  compose currents values 12n 25n 50n 500n 10u
  let shift_run = 0
end
* the datasheet's transfer, each input announced up front so that a point lost
* to a failed run is seen
if sweep_run gt 0.5
  compose currents values 8n 20n 50n 100n 200n 500n 1u 2u 5u 10u
  let shift_run = 0
  let index = 0
  while index lt length(currents)
    let iph_value = currents[index]
    echo planned direct $&iph_value $&vcol_now
    let index = index + 1
  end
end
* the model's points also read the column early, in the handover's tail, where a
* 10 ns step follows the fast part
let step = 50n
if points_run gt 0.5
  let step = 10n
end
let frames = length(currents)
let other_level = 2.5
if vcol_now gt 1.5
  let other_level = 0.5
end
if shift_run gt 0.5
  let frames = frames - 1
end
let icol_here = 1
let icol_other = 1
let pd_min = 10
let index = 0
while index lt length(currents)
  let iph_value = currents[index]
  alterparam iph = $&iph_value
  if index ge frames
    alterparam vcol = $&other_level
  end
  reset
  * The run stops at the edge, and resumes to the read. A 50 ns maximum step moves
  * the 8 nA reading by 0.2 pA against 10 ns and takes a third less time.
  let tstop = release + 0.2u + 1.6 * 72f / iph_value + edge_to_strobe
  delete all
  stop when time > $&release when v(edge) > $&vmid
  tran $&step $&tstop 0 $&step

  let t_start = -1
  meas tran t_start when v(rst)=$&vmid fall=1
  if t_start lt 0
    echo error: rst never fell at $&iph_value A
    quit 1
  end
  * no edge by 1.6 times the nominal ramp is a dark frame, as the logic presents it
  let t_edge = -1
  meas tran t_edge when v(edge)=$&vmid rise=1 from=$&t_start
  if t_edge lt 0 and index ge frames
    echo error: no edge at 8 nA with the column at $&other_level V
    quit 1
  end
  if t_edge lt 0
    echo record direct $&iph_value $&vcol_now dark
    if points_run gt 0.5
      echo early direct $&iph_value $&vcol_now dark
    end
    let index = index + 1
    continue
  end
  let t_to = t_edge + edge_to_strobe
  delete all
  stop when time > $&t_to
  resume
  let t_cross = -1
  meas tran t_cross when v(pd)=v(vref) fall=1 from=$&t_start to=$&t_edge
  if t_cross lt 0
    echo error: pd never crossed vref before the edge at $&iph_value A
    quit 1
  end

  * column read at the strobe, edge_to_strobe after the edge
  let t_from = t_to - window
  let icol = 1
  meas tran icol avg i(vcol_src) from=$&t_from to=$&t_to
  * pd's undershoot is taken from its crossing of vref, since it can begin before edge
  * reaches the logic
  let pd_low = 10
  meas tran pd_low min v(pd) from=$&t_cross to=$&t_to
  if icol gt 0.5 or pd_low gt 9
    echo error: no column reading at $&iph_value A
    quit 1
  end
  if pd_low lt pd_min
    let pd_min = pd_low
  end
  if index ge frames
    let icol_other = icol
    let index = index + 1
    continue
  end
  if index eq 0
    let icol_here = icol
  end
  echo record direct $&iph_value $&vcol_now $&icol
  if points_run gt 0.5
    let early_to = t_edge + edge_to_early
    let early_from = early_to - early_window
    let icol_early = 1
    meas tran icol_early avg i(vcol_src) from=$&early_from to=$&early_to
    if icol_early gt 0.5
      echo error: no early column reading at $&iph_value A
      quit 1
    end
    echo early direct $&iph_value $&vcol_now $&icol_early
  end
  let index = index + 1
end
* dark frames have no undershoot to print
if pd_min lt 9
  print pd_min
end
* how far the 8 nA column current moves from a 0.5 V to a 2.5 V column
if shift_run gt 0.5
  if icol_here gt 0.5 or icol_other gt 0.5
    echo error: no 8 nA reading at one column end
    quit 1
  end
  let column_shift_na = (icol_other - icol_here) * 1e9
  if vcol_now gt 1.5
    let column_shift_na = -column_shift_na
  end
  print column_shift_na
end
.endc
.end
