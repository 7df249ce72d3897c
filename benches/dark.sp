analog supply power in the dark
.param iph=0 vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/timing.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* two short frames, each with its az phase; power is taken while the second integrates
.param tdark=20u tframe={trelease+tdark}
vaz_in az_s 0 pwl(0 0 {tstart} 0 {tstart+1n} {vdig} {taz} {vdig} {taz+1n} 0
+ {tframe} 0 {tframe+1n} {vdig} {tframe+taz} {vdig} {tframe+taz+1n} 0)
raz_in az_s az 1k
vrst_in rst_s 0 pwl(0 {vdig} {trelease} {vdig} {trelease+1n} 0
+ {tframe} 0 {tframe+1n} {vdig} {tframe+trelease} {vdig} {tframe+trelease+1n} 0)
rrst_in rst_s rst 1k

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam t_from={tframe+trelease+1u}
.csparam t_to={2*tframe-1u}
.control
set num_threads=1
let tstop = t_to + 1u
tran 20n $&tstop 0 100n
let idd = 1
meas tran idd avg i(vdd) from=$&t_from to=$&t_to
if idd gt 0.5
  echo error: no supply current
  quit 1
end
let power_uw = -idd * v(vdd)[0] * 1e6
print power_uw
.endc
.end
