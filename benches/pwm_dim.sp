pwm reading at 5 pA, the stretch of the dim end
.param iph=5p vcol=1.5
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
tran 200n 22m 0 200n
meas tran t_start when v(rst)=0.6 fall=1
meas tran t_edge when v(edge)=0.6 rise=1
echo record pwm 5e-12 $&t_start $&t_edge
.endc
.end
