comparator trip point of the whole channel against vref, pd held and swept
.param vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* az held low, the sample stays as the operating point leaves it
vaz_in az 0 0
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vpd pd 0 {vref}

* rst held high keeps the mode latch clear with the amplifier in its comparator
* configuration; the reset switch is on, but pd is held by vpd
vrst_in rst 0 {vdig}

* the hold node of the idle-current sample has no dc path with az low, and the dc
* sweep ignores .ic, so every node gets a 1 TOhm shunt; it draws under 4 pA
.options method=gear reltol=1e-4 rshunt=1e12
.csparam vmid={vdd/2}
.csparam vref_level={vref}
.control
set num_threads=1

* coarse sweep over 80 mV each side, then 2 uV steps around the crossing
let low = vref_level - 0.08
let high = vref_level + 0.08
dc vpd $&low $&high 0.5m
meas dc trip_coarse when v(xch.out)=$&vmid fall=1
let direct_max = maximum(v(xch.xswitch.direct))
if direct_max gt vmid
  echo error: the mode latch set during the sweep
  quit 1
end
let low = trip_coarse - 1m
let high = trip_coarse + 1m
dc vpd $&low $&high 2u
meas dc trip when v(xch.out)=$&vmid fall=1
let trip_mv = (trip - vref_level) * 1e3
print trip_mv
.endc
.end
