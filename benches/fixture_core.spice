* the channel's leaves wired as in the channel, with the mirror gates and the cascode gate
* brought out, so that a bench can open either loop; supplies and bench levels inside
.subckt core y_fvf y_mirror out reg
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vref_src vref 0 {vref}
vrst_src vrst 0 {vrst}
ibias_src vdd ibias 100n
rbias_src ibias 0 1g
iph pd 0 {iph}
cpd pd 0 {cpd}
vcol_src col_s 0 {vcol}
rcol_src col_s col 5k
ccol col 0 {ccol}
vrst_in rst 0 0
vaz_in az 0 0

xreset pd vrst rst_hv vdd 0 pd_reset
xamp inp inn out direct direct_b nbias vdd 0 amp
xfvf x y_fvf ibias nbias ncas vdd 0 fvf
xmirror x y_mirror z reg col nbias ncas vdd 0 mirror
xswitch pd x z vref inp inn out rst rst_hv direct direct_b edge vdd vdig 0 mode_switch

* wire loads as in the channel
cw_pd pd 0 2f
cw_vrst vrst 0 20f
cw_x x 0 5f
cw_y y_fvf 0 5f
cw_z z 0 5f
cw_out out 0 8f
cw_inn inn 0 2f
cw_inp inp 0 2f
cw_col col 0 10f
cw_nbias nbias 0 10f
cw_ncas ncas 0 10f
cw_direct direct 0 8f
cw_direct_b direct_b 0 8f
.ends core
