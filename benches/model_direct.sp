direct path for the model: mirror gain and sample residue at both column ends, core blocks alone
* After the az phase 100 nA and then 3 uA are drawn out of x. The gain and residue
* come from the two column currents, with the column at 0.5 V and then at 2.5 V.
.include $ROOT/benches/fixture_mirror.spice
.param ilow=100n ihigh=3u tsecond={tstep+12u}
iph x 0 pwl(0 0 {tstep} 0 {tstep+0.1u} {ilow} {tsecond} {ilow} {tsecond+0.1u} {ihigh})

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam second={tsecond}
.csparam low_current={ilow}
.csparam high_current={ihigh}
.control
set num_threads=1
compose levels values 0.5 2.5
let gains = vector(2)
let residues = vector(2)
let index = 0
while index lt length(levels)
  let level = levels[index]
  alterparam vcol = $&level
  reset
  let tstop = second + 12u
  tran 5n $&tstop 0 5n
  let low_from = second - 2u
  let high_from = tstop - 2u
  meas tran icol_low avg i(vcol_src) from=$&low_from to=$&second
  meas tran icol_high avg i(vcol_src) from=$&high_from to=$&tstop
  let gain = (icol_high - icol_low) / (high_current - low_current)
  let gains[index] = gain
  let residues[index] = icol_low - gain * low_current
  let index = index + 1
end
let vcol_low = levels[0]
let vcol_high = levels[1]
let gain_low = gains[0]
let gain_high = gains[1]
let residue_low = residues[0]
let residue_high = residues[1]
print vcol_low vcol_high gain_low gain_high residue_low residue_high
.endc
.end
