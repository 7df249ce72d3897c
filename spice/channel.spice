* wide-dynamic-range pixel channel: the five leaves wired
.subckt channel vdd vdig vss pd vrst vref ibias col rst az edge
xreset pd vrst pd_well rst_sw vdd vss pd_reset
xamp inp inn out reg reg_b nbias vdd vss amp
xfvf x y ibias nbias ncas vdd vss fvf
xmirror x y z cas_gate col nbias ncas sample sample_b charge connect connect_b vdd vss mirror
xswitch pd x z vref vrst pd_well inp inn out rst az rst_sw reg reg_b sample sample_b charge connect connect_b
+ edge cas_gate nbias ncas vdd vdig vss mode_switch

* wire loads of the routing between the leaves, which is not drawn
cw_pd pd vss 2f
cw_pd_well pd_well vss 5f
cw_vrst vrst vss 20f
cw_vref vref vss 20f
cw_x x vss 5f
cw_z z vss 5f
cw_out out vss 8f
cw_inn inn vss 2f
cw_inp inp vss 2f
cw_col col vss 10f
cw_nbias nbias vss 10f
cw_ncas ncas vss 10f
cw_ibias ibias vss 5f
cw_rst_sw rst_sw vss 5f
cw_reg reg vss 8f
cw_cas_gate cas_gate vss 5f
cw_reg_b reg_b vss 8f
cw_sample sample vss 5f
cw_sample_b sample_b vss 5f
cw_charge charge vss 5f
cw_connect connect vss 5f
cw_connect_b connect_b vss 5f
cw_edge edge vss 5f
cw_az az vss 5f
.ends channel
