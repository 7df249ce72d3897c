* The leaves are wired here as the channel wires them, so that the model's parameters
* come from the blocks and not from spice/channel.spice. The holding source on pd is
* open except in the comparator path's leakage run.
.param iph=30n rhold=1e15 vhold=2.1 vcol=1.5
.include $ROOT/benches/timing.spice
.include $ROOT/benches/reset_drive.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vrst_src vrst_s 0 {vrst}
rrst_src vrst_s vrst 1k
vref_src vref_s 0 {vref}
rref_src vref_s vref 1k
cvref vref 0 1p
ibias_src vdd ibias 100n
rbias_src ibias 0 1g

* photodiode, and a holding source that is open except in the leakage run
cpd pd 0 {cpd}
iph pd 0 {iph}
vhold_src held 0 {vhold}
rhold held pd {rhold}

xreset pd vrst pd_well rst_sw vdd 0 pd_reset
xamp inp inn out reg reg_b nbias vdd 0 amp
xfvf x y ibias nbias ncas vdd 0 fvf
xmirror x y z cas_gate col nbias ncas sample sample_b charge connect connect_b vdd 0 mirror
xswitch pd x z vref vrst pd_well inp inn out rst az rst_sw reg reg_b sample sample_b charge connect connect_b
+ edge cas_gate nbias ncas vdd vdig 0 mode_switch

* column line, the logic's input and wire loads
vcol_src col_s 0 {vcol}
rcol_src col_s col 5k
ccol col 0 {ccol}
cedge edge 0 5f
cw_pd pd 0 2f
cw_pd_well pd_well 0 5f
cw_vrst vrst 0 20f
cw_inn inn 0 2f
cw_inp inp 0 2f
cw_out out 0 8f
cw_reg reg 0 8f
cw_reg_b reg_b 0 8f
cw_rst_sw rst_sw 0 5f
cw_nbias nbias 0 10f
cw_ncas ncas 0 10f
cw_x x 0 5f
cw_z z 0 5f
cw_col col 0 10f
cw_cas_gate cas_gate 0 5f
cw_sample sample 0 5f
cw_sample_b sample_b 0 5f
cw_charge charge 0 5f
cw_connect connect 0 5f
cw_connect_b connect_b 0 5f

* the hold node has no dc path outside az
.ic v(xmirror.hold)=0.7
