regulated mirror gain at 1 uA after the idle-current sample, core blocks alone in direct mode
* the mode switches are left out: inp on x, inn on z, Miller capacitor in
* az phase in the dark: hold pre-charged, then sampled with the column switch open;
* then hold, connect the column, and draw 1 uA out of x
.param vcol=1.5
vdd vdd 0 {vdd}
ibias_src vdd ibias 100n
rbias_src ibias 0 1g
iph x 0 pwl(0 0 26u 0 26.1u 1u)
cpd x 0 {cpd}

vsample sample 0 pwl(0 {vdd} 24u {vdd} 24.01u 0)
vsample_b sample_b 0 pwl(0 0 24u 0 24.01u {vdd})
vcharge charge 0 pwl(0 0 0.5u 0 0.51u {vdd} 1.5u {vdd} 1.51u 0)
vconnect connect 0 pwl(0 0 25u 0 25.01u {vdd})
vconnect_b connect_b 0 pwl(0 {vdd} 25u {vdd} 25.01u 0)

xfvf x y ibias nbias ncas vdd 0 fvf
xmirror x y z reg col nbias ncas sample sample_b charge connect connect_b vdd 0 mirror
xamp x z reg vdd 0 nbias vdd 0 amp
vcol_src col_s 0 {vcol}
rcol_src col_s col 5k
ccol col 0 {ccol}

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
tran 5n 40u 0 5n
meas tran icol avg i(vcol_src) from=36u to=40u
meas tran idark avg i(vcol_src) from=25.5u to=26u
let gain_error_pct = (icol / 1u - 1) * 100
let dark_na = idark * 1e9
print gain_error_pct dark_na
.endc
.end
