analog supply power in the dark
.param iph=0 vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* two short frames, power taken over the second
vrst_in rst_s 0 pulse({vdig} 0 1u 1n 1n 20u 22u)
rrst_in rst_s rst 1k

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
tran 20n 44u 0 100n
meas tran idd avg i(vdd) from=24u to=42u
let power_uw = -idd * v(vdd)[0] * 1e6
print power_uw
.endc
.end
