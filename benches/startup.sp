first frame after a supply ramp from 0 V, read in direct mode at 1 uA
.param iph=1u vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
vdd vdd 0 pwl(0 0 10u {vdd})
vdig vdig 0 pwl(0 0 10u {vdig})
iph pd 0 {iph}

* rst held from power-up, released 5 us after the ramp
vrst_in rst_s 0 pwl(0 0 10u {vdig} 15u {vdig} 15.001u 0)
rrst_in rst_s rst 1k

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam vcol_now={vcol}
.control
set num_threads=1
tran 5n 37u 0 5n
meas tran t_edge when v(edge)=0.6 rise=1
let t_from = t_edge + 15u
let t_to = t_edge + 20u
meas tran icol avg i(vcol_src) from=$&t_from to=$&t_to
echo record direct 1e-6 $&vcol_now $&icol
.endc
.end
