direct-mode reading at 8 nA held to the end of a 2^19-count frame
.param iph=8n vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/timing.spice
.include $ROOT/benches/reset_drive.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iph pd 0 {iph}

* step control for cpu time: the pulses of these otherwise unused sources are breakpoints.
* The first keeps the step at 50 ns, as in the direct bench, through the az phase, the ramp
* and the column's settling (tshort). Past tshort only the hold capacitor drifts, so the
* transient runs with a 5 us maximum step, and the second source puts a point every
* 100 ns into the column reading before the strobe.
.param tstrobe={trelease+2**19*tclk}
.param tshort={trelease+1.6*72f/iph+tes}
vsteps steps 0 pulse(0 1 1n 50n 50n 50n 200n {ceil(tshort/200n)})
rsteps steps 0 1meg
vsteps_read steps_read 0 pulse(0 1 {tstrobe-twin-1u} 100n 100n 100n 400n {ceil((twin+2u)/400n)})
rsteps_read steps_read 0 1meg

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam vcol_now={vcol}
.csparam iph_now={iph}
.csparam strobe={tstrobe}
.csparam edge_to_strobe={tes}
.csparam window={twin}
.csparam vmid_dig={vdig/2}
.control
set num_threads=1
let tstop = strobe + 1u
tran 5n $&tstop 0 5u
let t_start = -1
meas tran t_start when v(rst)=$&vmid_dig fall=1
if t_start lt 0
  echo error: rst never fell
  quit 1
end
* a frame with no edge is a dark frame, as the logic presents it
let t_edge = -1
meas tran t_edge when v(edge)=$&vmid_dig rise=1 from=$&t_start
if t_edge lt 0
  echo record direct $&iph_now $&vcol_now dark
  quit 0
end

* column settled after the edge, then at the strobe that ends the frame
let t_settled = t_edge + edge_to_strobe
let t_from = t_settled - window
let icol_settled = 1
meas tran icol_settled avg i(vcol_src) from=$&t_from to=$&t_settled
let t_from = strobe - window
let icol = 1
meas tran icol avg i(vcol_src) from=$&t_from to=$&strobe
if icol gt 0.5 or icol_settled gt 0.5
  echo error: no column reading
  quit 1
end
let drift_na = (icol - icol_settled) * 1e9
print drift_na
echo record direct $&iph_now $&vcol_now $&icol
.endc
.end
