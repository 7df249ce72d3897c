* the channel's leaves wired as in the channel, with the mirror gates and the amplifier's
* output brought out, so that a bench can open either loop: out is the amplifier's side,
* reg what out drives (the mode latch and the pass gate to M4's gate); supplies and bench
* levels inside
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
vaz_in az 0 {vdig}

xreset pd vrst pd_well rst_sw vdd 0 pd_reset
xamp inp inn out reg_on reg_b nbias vdd 0 amp
xfvf x y_fvf ibias nbias ncas vdd 0 fvf
* az is held high, so that the amplifier regulates whatever state newton gives the
* mode latch, and the mirror's switches are set to the reading state from bench
* levels: sample open, column switch closed, and the hold node, which has no dc
* path in direct mode, tied to nbias through its own pre-charge switch
xmirror x y_mirror z cas_gate col nbias ncas 0 vdd vdd vdd 0 vdd 0 mirror
xswitch pd x z vref vrst pd_well inp inn reg rst az rst_sw reg_on reg_b sample_unused sample_b_unused
+ charge_unused connect_unused connect_b_unused edge cas_gate nbias ncas vdd vdig 0 mode_switch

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
cw_reg reg_on 0 8f
cw_cas_gate cas_gate 0 5f
cw_reg_b reg_b 0 8f
.ends core

* starting guesses for the bias line, the hold node, the az timing and the mode
* latch in direct mode, which newton otherwise loses
.param nbstart={vdd > 3.45 ? 0.64 : vdd < 3.15 ? 0.79 : 0.73}
.nodeset v(xcore.ibias)={nbstart} v(xcore.nbias)={nbstart} v(xcore.ncas)={nbstart+0.17}
.nodeset v(xcore.xmirror.hold)={nbstart} v(xcore.xmirror.sink_mid)=0.3
.nodeset v(xcore.xswitch.vsw)=1.6
.nodeset v(xcore.xswitch.slow)=0 v(xcore.xswitch.late)={vdd}
.nodeset v(xcore.xswitch.q)={vdd} v(xcore.xswitch.qb)=0 v(xcore.reg_on)={vdd} v(xcore.reg_b)=0 v(xcore.xswitch.direct)={vdd}
.nodeset v(xcore.x)={vdd-0.3} v(xcore.pd)={vdd-0.3}
.nodeset v(xcore.z)={vdd-0.3} v(xcore.xmirror.w)={vcol} v(xcore.col)={vcol}

* the shunt gate's level at the input current, for the bench's nodeset on y,
* so that newton starts near it
* (source-gate drop of M2 near 8 nA and near 10 uA at the corners' supplies
* 3.0, 3.3 and 3.6 V: 0.65, 0.55, 0.43 V and 0.90, 0.83, 0.73 V)
.param ysg_low={vdd < 3.15 ? 0.65 : vdd > 3.45 ? 0.43 : 0.55}
.param ysg_high={vdd < 3.15 ? 0.90 : vdd > 3.45 ? 0.73 : 0.83}
.param ystart={iph > 1u ? vdd-ysg_high : vdd-ysg_low}
