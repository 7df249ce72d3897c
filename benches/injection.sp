reset charge injection into pd of the whole channel, in the dark
.param vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* az held low, the sample stays as the operating point leaves it
vaz_in az 0 0
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

vrst_in rst_s 0 pwl(0 {vdig} 1u {vdig} 1.001u 0)
rrst_in rst_s rst 1k

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
tran 1n 1.5u 0 1n
meas tran pd_before find v(pd) at=0.99u
meas tran pd_after find v(pd) at=1.4u
let injection_mv = (pd_after - pd_before) * 1e3
let injection_pct = injection_mv / 1200 * 100
print injection_mv injection_pct
.endc
.end
