regulated mirror gain at 1 uA after the idle-current sample, core blocks alone in direct mode
* the mode switches are left out: inp on x, inn on z, Miller capacitor in
* The operating point is found at the end of an idle-current sample, so that hold
* starts a frame at its held value as in a running channel. After a short dark frame
* the next az phase follows in the order the mode switches give it: hold pre-charged
* from nbias with the column connected, then sampled with the column open. The column
* is connected again and 1 uA is drawn out of x.
.include $ROOT/benches/fixture_mirror.spice
iph x 0 pwl(0 0 {tstep} 0 {tstep+0.1u} 1u)

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam dark_from={taz_off+0.5u}
.csparam step={tstep}
.control
set num_threads=1
let tstop = step + 14u
tran 5n $&tstop 0 5n
let read_from = step + 10u
meas tran icol avg i(vcol_src) from=$&read_from to=$&tstop
meas tran idark avg i(vcol_src) from=$&dark_from to=$&step
meas tran vsw_level find v(vsw) at=$&dark_from
let gain_error_pct = (icol / 1u - 1) * 100
let dark_na = idark * 1e9
print gain_error_pct dark_na vsw_level
.endc
.end
