comparator path for the model: pd, reset switch, amplifier and mode switches in pwm mode
.include $ROOT/benches/fixture_leaves.spice
* The mirror is in place because the amplifier regulates it in az, which sets the
* comparator's state at the release.

.options method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-18
.csparam release={trelease}
.csparam vmid={vdig/2}
.csparam vrst_level={vrst}
.csparam vref_level={vref}
.csparam vhold_level={vhold}
.control
set num_threads=1
* results live in vectors made before the first run, because a vector made after a
* run belongs to that run's plot and is lost at the next
let ileak = 0
let t_rel_fast = -1
let t_high = -1
let t_low = -1
let t_edge_fast = -1
let t_rel_slow = -1
let t_edge_slow = -1

* leakage out of pd with pd held at mid swing, once the reset switch is open
alterparam iph = 0
alterparam rhold = 1
reset
let tstop = release + 10u
let leak_from = release + 8u
tran 20n $&tstop 0 20n
meas tran held_current avg i(vhold_src) from=$&leak_from to=$&tstop
let ileak = -held_current

* The ramps stop at the edge. As in the pwm bench their maximum step is coarse, and
* the edge's own transition sets the step near the crossing.

* the 30 nA ramp: capacitance, start level and the comparator's delay
alterparam rhold = 1e15
alterparam iph = 30n
reset
let tstop = release + 3.5u
stop when time > $&release when v(edge) > $&vmid
tran 50n $&tstop 0 50n
meas tran rel when v(rst)=$&vmid fall=1
let t_rel_fast = rel
meas tran high when v(pd)=2.4 fall=1 from=$&t_rel_fast
meas tran low when v(pd)=1.8 fall=1 from=$&t_rel_fast
meas tran fired when v(edge)=$&vmid rise=1 from=$&t_rel_fast
let t_high = high
let t_low = low
let t_edge_fast = fired

* the 1 nA ramp: the trip level, where the delay is a small part of the period
alterparam iph = 1n
reset
let tstop = release + 90u
stop when time > $&release when v(edge) > $&vmid
tran 100n $&tstop 0 100n
meas tran rel when v(rst)=$&vmid fall=1
let t_rel_slow = rel
meas tran fired when v(edge)=$&vmid rise=1 from=$&t_rel_slow
let t_edge_slow = fired

if t_rel_fast lt 0 or t_high le t_rel_fast or t_low le t_high or t_edge_fast le t_low
  echo error: the 30 nA ramp is incomplete
  quit 1
end
if t_rel_slow lt 0 or t_edge_slow le t_rel_slow
  echo error: the 1 nA ramp is incomplete
  quit 1
end

* T = q / (iph + ileak) + td at both currents, with q = cint * (vrst - vinj - vref - offset)
let fast = 30n + ileak
let slow = 1n + ileak
let slope = 0.6 / (t_low - t_high)
let cint = fast / slope
let vstart = 2.4 + slope * (t_high - t_rel_fast)
let vinj = vrst_level - vstart
let period_fast = t_edge_fast - t_rel_fast
let period_slow = t_edge_slow - t_rel_slow
let charge = (period_slow - period_fast) / (1 / slow - 1 / fast)
let td = period_fast - charge / fast
let offset = vstart - charge / cint - vref_level
let vrst = vrst_level
let vref = vref_level
print cint vrst vinj vref offset td ileak
.endc
.end
