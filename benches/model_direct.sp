direct path for the model: mirror gain, sample residue and column settling, core blocks alone
* After the az phase 100 nA and then 3 uA are drawn out of x. The gain and residue
* come from the two column currents, the settling from the second step.
.include $ROOT/benches/fixture_mirror.spice
.param ilow=100n ihigh=3u tsecond={tstep+12u}
iph x 0 pwl(0 0 {tstep} 0 {tstep+0.1u} {ilow} {tsecond} {ilow} {tsecond+0.1u} {ihigh})

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam step={tstep}
.csparam second={tsecond}
.csparam low_current={ilow}
.csparam high_current={ihigh}
.control
set num_threads=1
let tstop = second + 12u
tran 5n $&tstop 0 5n
let low_from = second - 2u
let high_from = tstop - 2u
meas tran icol_low avg i(vcol_src) from=$&low_from to=$&second
meas tran icol_high avg i(vcol_src) from=$&high_from to=$&tstop
let gain = (icol_high - icol_low) / (high_current - low_current)
let residue = icol_low - gain * low_current
let level = icol_low + 0.632 * (icol_high - icol_low)
meas tran settled when i(vcol_src)=$&level cross=1 from=$&second
let tau_col = settled - second
if tau_col le 0
  echo error: no column settling after the step
  quit 1
end
print gain residue tau_col
.endc
.end
