capacitance and comparator kickback at pd of the whole channel, pd driven by ramps
.param vcol=1.5 ramp_from={vrst} ramp_start=1.5u ramp_end=4.3u ramp_to={vrst-1.4}
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* az held low, the sample stays as the operating point leaves it
vaz_in az 0 0
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* 0.5 V/us from vrst to below vref (the 30 nA ramp), or 0.34 mV/us from 20 mV
* above vref (the 20 pA ramp)
vpd pd 0 pwl(0 {ramp_from} {ramp_start} {ramp_from} {ramp_end} {ramp_to})
vrst_in rst_s 0 pwl(0 {vdig} 1u {vdig} 1.001u 0)
rrst_in rst_s rst 1k

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam vfire={vdd*0.05}
.csparam vref_level={vref}
.csparam cpd_value={cpd}
.control
set num_threads=1

* the kickback window ends as the mode latch starts to set (direct at 5 % of vdd),
* before S1 ties the held pd to x
* fast ramp: capacitance from 2.65 to 1.6 V, kickback from 1.6 V to the latch
tran 1n 4.2u 0 1n
meas tran t_top when v(pd)=2.65 fall=1
meas tran t_low when v(pd)=1.6 fall=1
meas tran t_base when v(pd)=1.8 fall=1
meas tran t_fire when v(xch.xswitch.direct)=$&vfire rise=1
meas tran charge_swing integ i(vpd) from=t_top to=t_low
meas tran charge_base integ i(vpd) from=t_base to=t_low
meas tran charge_fire integ i(vpd) from=t_low to=t_fire
let node_ff = (charge_swing / 1.05 - cpd_value) * 1e15
let kickback_fast_fc = (charge_fire - charge_base * (t_fire - t_low) / (t_low - t_base)) * 1e15
print node_ff kickback_fast_fc

* slow ramp: kickback from 5 mV above vref to the latch
let slow_from = vref_level + 0.02
let slow_to = vref_level - 0.0208
alterparam ramp_from = $&slow_from
alterparam ramp_start = 2u
alterparam ramp_end = 122u
alterparam ramp_to = $&slow_to
reset
tran 20n 125u 0 20n
let near = vref_level + 0.005
let base = vref_level + 0.015
meas tran t_near when v(pd)=$&near fall=1
meas tran t_base_slow when v(pd)=$&base fall=1
meas tran t_fire_slow when v(xch.xswitch.direct)=$&vfire rise=1
meas tran charge_base_slow integ i(vpd) from=t_base_slow to=t_near
meas tran charge_fire_slow integ i(vpd) from=t_near to=t_fire_slow
let kickback_slow_fc = (charge_fire_slow - charge_base_slow * (t_fire_slow - t_near) / (t_near - t_base_slow)) * 1e15
print kickback_slow_fc
.endc
.end
