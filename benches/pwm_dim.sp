pwm reading at 5 pA, the stretch of the dim end
.param iph=5p vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/timing.spice
.include $ROOT/benches/reset_drive.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iph pd 0 {iph}

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam iph_value={iph}
.csparam release={trelease}
.csparam vmid_dig={vdig/2}
.control
set num_threads=1

* stop at the edge, with the pwm bench's step rule (its 50 ns floor never binds at 5 pA)
let tstop = release + 0.2u + 1.6 * 72f / iph_value
let tmax = 1.6 * 72f / iph_value / 1000
stop when time > $&release when v(edge) > $&vmid_dig
tran $&tmax $&tstop 0 $&tmax

let t_start = -1
meas tran t_start when v(rst)=$&vmid_dig fall=1
if t_start lt 0
  echo error: rst never fell
  quit 1
end
let t_edge = -1
meas tran t_edge when v(edge)=$&vmid_dig rise=1 from=$&t_start
if t_edge lt 0
  echo record pwm $&iph_value $&t_start dark
else
  echo record pwm $&iph_value $&t_start $&t_edge
end
.endc
.end
