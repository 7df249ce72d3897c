pwm reading of the whole channel without the clock, 20 pA to 30 nA
.param iph=1n vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iph pd 0 {iph}

* reset released at 1 us
vrst_in rst_s 0 pwl(0 {vdig} 1u {vdig} 1.001u 0)
rrst_in rst_s rst 1k

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam vmid={vdd/2}
.control
set num_threads=1
foreach current 20p 50p 100p 300p 1n 3n 8n 15n 30n
  alterparam iph = $current
  reset
  let iph_value = $current
  let tstop = 1.2u + 1.6 * 72f / $current
  let tmax = tstop / 4000
  if tmax gt 200n
    let tmax = 200n
  end
  tran $&tmax $&tstop 0 $&tmax
  meas tran t_start when v(rst)=0.6 fall=1
  meas tran t_edge when v(edge)=0.6 rise=1
  echo record pwm $&iph_value $&t_start $&t_edge
end

* comparator delay on the 30 nA ramp, from pd at vref to out at mid supply
meas tran t_cross when v(pd)=v(vref) fall=1
meas tran t_out when v(xch.out)=$&vmid rise=1
let td_ns = (t_out - t_cross) * 1e9
print td_ns
.endc
.end
