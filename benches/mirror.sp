regulated mirror gain at 1 uA, one mismatch sample a run
.param iph=1u vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iph pd 0 {iph}

vrst_in rst_s 0 pwl(0 {vdig} 1u {vdig} 1.001u 0)
rrst_in rst_s rst 1k

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
tran 5n 22u 0 5n
meas tran icol avg i(vcol_src) from=17u to=22u
let gain_error_pct = (icol / 1u - 1) * 100
print gain_error_pct
.endc
.end
