* bench levels through their source impedances
vrst_src vrst_s 0 {vrst}
rrst_src vrst_s vrst 1k
vref_src vref_s 0 {vref}
rref_src vref_s vref 1k
cvref vref 0 1p

* bias current from vdd, with the source's own leakage
ibias_src vdd ibias 100n
rbias_src ibias 0 1g

* photodiode junction
cpd pd 0 {cpd}

* column line held by the column adc input
vcol_src col_s 0 {vcol}
rcol_src col_s col 5k
ccol col 0 {ccol}

xch vdd vdig 0 pd vrst vref ibias col rst az edge channel
cedge edge 0 5f

* the hold node of the idle-current sample has no dc path outside az, so the
* operating point holds it near the sink's gate level until the transient starts
.ic v(xch.xmirror.hold)=0.7
