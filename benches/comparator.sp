comparator delay of the whole channel on the 30 nA and 20 pA ramps
.param iph=30n vcol=1.5 hold=0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice

* az held low, the sample stays as the operating point leaves it
vaz_in az 0 0
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iph pd 0 {iph}

vrst_in rst_s 0 pwl(0 {vdig} 1u {vdig} 1.001u 0)
rrst_in rst_s rst 1k

* the 20 pA ramp starts 20 mV above vref from an ideal hold released at 2 us,
* because a full ramp from vrst would take 3.5 ms
vstart start 0 {vref+0.02}
shold start pd hold_on 0 hold_switch
vhold hold_on 0 pwl(0 {hold} 2u {hold} 2.001u 0)
.model hold_switch sw vt=0.5 vh=0.01 ron=1k roff=1e15

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam vmid={vdd/2}
.control
set num_threads=1

* 30 nA ramp from the reset level, about 0.5 V/us
tran 2n 4.9u 0 2n
meas tran t_cross when v(pd)=v(vref) fall=1
meas tran t_out when v(xch.out)=$&vmid rise=1
let delay_fast_ns = (t_out - t_cross) * 1e9
print delay_fast_ns

* 20 pA ramp near vref, about 0.34 mV/us
alterparam iph = 20p
alterparam hold = 1
reset
tran 20n 130u 0 20n
meas tran t_cross_slow when v(pd)=v(vref) fall=1
meas tran t_out_slow when v(xch.out)=$&vmid rise=1
let delay_slow_ns = (t_out_slow - t_cross_slow) * 1e9
print delay_slow_ns
.endc
.end
