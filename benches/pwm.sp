pwm reading of the whole channel without the clock, 20 pA to 30 nA
.param iph=1n vcol=1.5 mismatch=0 points=0 sweep=0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/timing.spice
.include $ROOT/benches/reset_drive.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iph pd 0 {iph}

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam mismatch_run={mismatch}
.csparam points_run={points}
.csparam sweep_run={sweep}
.csparam release={trelease}
.csparam vmid={vdd/2}
.csparam vmid_dig={vdig/2}
.control
set num_threads=1
* both ends and the handover alone, for the mismatch run; the model's agreement
* takes the ends, the handover and points between those of the fit
if mismatch_run gt 0.5
  compose currents values 20p 1n 30n
else
  compose currents values 20p 50p 100p 300p 1n 3n 8n 15n 30n
end
if points_run gt 0.5
  compose currents values 20p 200p 2n 12n 25n
end
* the datasheet's transfer, from the dim end's 5 pA, each input announced up front
* so that a point lost to a failed run is seen
if sweep_run gt 0.5
  compose currents values 5p 10p 20p 50p 100p 200p 500p 1n 2n 5n 10n 20n 30n
  let index = 0
  while index lt length(currents)
    let iph_value = currents[index]
    echo planned pwm $&iph_value
    let index = index + 1
  end
end
let index = 0
while index lt length(currents)
  let iph_value = currents[index]
  alterparam iph = $&iph_value
  reset

  * The run stops at the edge. Its maximum step follows the ramp, but no finer than
  * 50 ns, so the az phase before the release is not run at a bright ramp's step;
  * the edge's own transition sets the step near the crossing.
  let tstop = release + 0.2u + 1.6 * 72f / iph_value
  let tmax = 1.6 * 72f / iph_value / 1000
  if tmax lt 50n
    let tmax = 50n
  end
  delete all
  stop when time > $&release when v(edge) > $&vmid_dig
  tran $&tmax $&tstop 0 $&tmax

  let t_start = -1
  meas tran t_start when v(rst)=$&vmid_dig fall=1
  if t_start lt 0
    echo error: rst never fell at $&iph_value A
    quit 1
  end
  * no edge by 1.6 times the nominal ramp is a dark frame, as the logic presents it
  let t_edge = -1
  meas tran t_edge when v(edge)=$&vmid_dig rise=1 from=$&t_start
  if t_edge lt 0
    echo record pwm $&iph_value $&t_start dark
  else
    echo record pwm $&iph_value $&t_start $&t_edge
  end
  let index = index + 1
end

* comparator delay on the last ramp, from pd at vref to out at mid supply; under
* mismatch the offset can move out's rise ahead of the crossing, so both are taken
* from the release and the delay may then be negative. A dark last frame has none.
if t_edge gt 0
  let t_cross = -1
  meas tran t_cross when v(pd)=v(vref) fall=1 from=$&t_start
  let t_out = -1
  meas tran t_out when v(xch.out)=$&vmid rise=1 from=$&t_start
  if t_cross lt 0 or t_out lt 0
    echo error: no comparator delay on the last ramp
    quit 1
  end
  let td_ns = (t_out - t_cross) * 1e9
  print td_ns
else
  echo note: the last frame is dark, so no comparator delay is printed
end
.endc
.end
