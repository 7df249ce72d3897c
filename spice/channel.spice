* wide-dynamic-range pixel channel: the five leaves wired
.subckt channel vdd vdig vss pd vrst vref ibias col rst az edge
xreset pd vrst rst_hv vdd vss pd_reset
xamp inp inn out direct direct_b nbias vdd vss amp
xfvf x y ibias nbias ncas vdd vss fvf
xmirror x y z out col nbias ncas vdd vss mirror
xswitch pd x z vref inp inn out rst rst_hv direct direct_b edge vdd vdig vss mode_switch

* wire loads, estimated from a compact core before layout
cw_pd pd vss 2f
cw_vrst vrst vss 20f
cw_vref vref vss 20f
cw_x x vss 5f
cw_y y vss 5f
cw_z z vss 5f
cw_out out vss 8f
cw_inn inn vss 2f
cw_inp inp vss 2f
cw_col col vss 10f
cw_nbias nbias vss 10f
cw_ncas ncas vss 10f
cw_rst_hv rst_hv vss 5f
cw_direct direct vss 8f
cw_direct_b direct_b vss 8f
cw_edge edge vss 5f
cw_az az vss 5f
.ends channel
