mirror gain of the whole channel in direct mode on the photocurrent alone
.param iph=0 vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/timing.spice
.include $ROOT/benches/reset_drive.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* 300 nA fires the comparator within about 0.3 us of the reset's release, then the
* light steps to iph 1 us later, so that iph = 0 reads the idle column current
iph pd 0 pwl(0 0 {trelease} 0 {trelease+1n} 300n {trelease+1u} 300n {trelease+1.01u} {iph})

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam vmid={vdig/2}
.csparam t_release={trelease}
.control
set num_threads=1
compose currents values 0 8n 120n 1u
let icol = currents * 0
let index = 0
while index lt length(currents)
  let iph_value = currents[index]
  alterparam iph = $&iph_value
  reset
  let tstop = t_release + 21u
  let t_from = t_release + 16u
  tran 5n $&tstop 0 5n
  meas tran t_edge when v(edge)=$&vmid rise=1 from=$&t_release
  meas tran icol_read avg i(vcol_src) from=$&t_from to=$&tstop
  let icol[index] = icol_read
  let index = index + 1
end

* gain error on iph alone, the idle column current taken off
let idle_na = icol[0] * 1e9
let gain_error_8n_pct = ((icol[1] - icol[0]) / 8n - 1) * 100
let gain_error_120n_pct = ((icol[2] - icol[0]) / 120n - 1) * 100
let gain_error_1u_pct = ((icol[3] - icol[0]) / 1u - 1) * 100
print idle_na gain_error_8n_pct gain_error_120n_pct gain_error_1u_pct
.endc
.end
