* core blocks alone in direct mode, the mode switches left out: inp on x, inn on z,
* Miller capacitor in; the az phase as the mode switches order it, then the column
* connected, the photocurrent drawn out of x from tstep on
.param vcol=1.5
.include $ROOT/benches/timing.spice
vdd vdd 0 {vdd}
ibias_src vdd ibias 100n
rbias_src ibias 0 1g
cpd x 0 {cpd}

* The pre-charge ends on a starved ramp in the mode switches, 0.80 to 0.84 us after az
* rises at the three corners (sample bench), so a fixed 0.8 us stands in for it.
.param tcharge=0.8u tedge=10n
.param tframe=0.5u taz_on=1.5u
.param taz_off={taz_on+naz*tclk} topen={taz_on+tcharge} tstep={taz_off+1u}
vcharge charge 0 pwl(0 0 {taz_on} 0 {taz_on+tedge} {vdd} {topen} {vdd} {topen+tedge} 0)
vconnect connect 0 pwl(0 0 {tframe+tedge} 0 {tframe+2*tedge} {vdd}
+ {topen} {vdd} {topen+tedge} 0 {taz_off+tedge} 0 {taz_off+2*tedge} {vdd})
vconnect_b connect_b 0 pwl(0 {vdd} {tframe+tedge} {vdd} {tframe+2*tedge} 0
+ {topen} 0 {topen+tedge} {vdd} {taz_off+tedge} {vdd} {taz_off+2*tedge} 0)
vsample_on sample_on 0 pwl(0 1 {tframe} 1 {tframe+tedge} 0
+ {topen+tedge} 0 {topen+2*tedge} 1 {taz_off} 1 {taz_off+tedge} 0)
bsample sample 0 v=v(vsw)*v(sample_on)
bsample_b sample_b 0 v=v(vsw)*(1-v(sample_on))

* sample driver level vsw, built as in the mode switches
xv1 vdd 0 v1 vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xv2 v1 0 v2 vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xv3 v2 0 v3 vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xv4 v3 0 v4 vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xv5 v4 0 vsw vdd sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xv6 vsw vsw v6 0 sg13_hv_nmos w=1u l=2u ng=1 m=1
xv7 v6 v6 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1

xfvf x y ibias nbias ncas vdd 0 fvf
xmirror x y z reg col nbias ncas sample sample_b charge connect connect_b vdd 0 mirror
xamp x z reg vdd 0 nbias vdd 0 amp
vcol_src col_s 0 {vcol}
rcol_src col_s col 5k
ccol col 0 {ccol}

