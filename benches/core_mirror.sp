regulated mirror gain at 1 uA, core blocks alone in direct mode
* the mode switches are left out: inp on x, inn on z, Miller capacitor in
.param vcol=1.5
vdd vdd 0 {vdd}
ibias_src vdd ibias 100n
rbias_src ibias 0 1g
iph x 0 1u
cpd x 0 {cpd}
xfvf x y ibias nbias ncas vdd 0 fvf
xmirror x y z reg col nbias ncas vdd 0 mirror
xamp x z reg vdd 0 nbias vdd 0 amp
vcol_src col_s 0 {vcol}
rcol_src col_s col 5k
ccol col 0 {ccol}
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
tran 5n 20u 0 5n
meas tran icol avg i(vcol_src) from=15u to=20u
let gain_error_pct = (icol / 1u - 1) * 100
print gain_error_pct
.endc
.end
