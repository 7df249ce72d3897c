direct-mode reading of the whole channel, 8 nA to 10 uA
.param iph=1u vcol=1.5 lowend=0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iph pd 0 {iph}

vrst_in rst_s 0 pwl(0 {vdig} 1u {vdig} 1.001u 0)
rrst_in rst_s rst 1k

* the column current is read 15 to 20 us after the comparator edge
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam vcol_now={vcol}
.csparam lowend_run={lowend}
.control
set num_threads=1
* the low end alone, for the mismatch run
if lowend_run gt 0.5
  compose currents values 8n 20n 30n
else
  compose currents values 8n 20n 100n 1u 10u
end
let index = 0
while index lt length(currents)
  let iph_value = currents[index]
  alterparam iph = $&iph_value
  reset
  let tstop = 21.2u + 1.6 * 72f / iph_value
  tran 5n $&tstop 0 5n
  meas tran t_edge when v(edge)=0.6 rise=1
  let t_from = t_edge + 15u
  let t_to = t_edge + 20u
  meas tran icol avg i(vcol_src) from=$&t_from to=$&t_to
  echo record direct $&iph_value $&vcol_now $&icol
  let index = index + 1
end
.endc
.end
