idle-current sample settling from power-up and after a 10 uA frame
.param iph=10u vcol=1.5
.include $ROOT/spice/channel.spice

* supply and bench levels ramp from 0 in 1 us
vdd_src vdd 0 pwl(0 0 1u {vdd})
vdig_src vdig 0 pwl(0 0 1u {vdig})
vrst_src vrst_s 0 pwl(0 0 1u {vrst})
rrst_src vrst_s vrst 1k
vref_src vref_s 0 pwl(0 0 1u {vref})
rref_src vref_s vref 1k
cvref vref 0 1p
vcol_src col_s 0 pwl(0 0 1u {vcol})
rcol_src col_s col 5k
ccol col 0 {ccol}
cpd pd 0 {cpd}

* bias current through a diode from vdd, so ibias cannot rise far above vdd
ibias_src 0 ibias_top 100n
dbias_clamp ibias_top vdd dclamp
vbias_sense ibias_top ibias 0
rbias_src ibias 0 1g
.model dclamp d is=1e-15

xch vdd vdig 0 pd vrst vref ibias col rst az edge channel
cedge edge 0 5f

* first reset 40 us from power-up, a 10 uA frame, then a 40 us reset
iph pd 0 pwl(0 0 41u 0 41.01u {iph} 50.2u {iph} 50.21u 0)
vaz_in az_s 0 pwl(0 0 1u {vdig} 40u {vdig} 40.001u 0 50u 0 50.001u {vdig} 90u {vdig} 90.001u 0)
raz_in az_s az 1k
vrst_in rst_s 0 pwl(0 0 1u {vdig} 40.2u {vdig} 40.201u 0 50u 0 50.001u {vdig} 90.2u {vdig} 90.201u 0)
rrst_in rst_s rst 1k

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
save v(xch.xmirror.hold) v(pd) v(edge) v(xch.xswitch.late)
tran 5n 91u 0 20n

* hold node within 0.1 mV (0.05 nA at the held half's 0.5 uS) of its final value
meas tran hold_first find v(xch.xmirror.hold) at=39.9u
let error_first = abs(v(xch.xmirror.hold) - hold_first)
meas tran t_first when error_first=0.1m fall=last from=1u to=39.9u
meas tran hold_final find v(xch.xmirror.hold) at=89.9u
let error_after = abs(v(xch.xmirror.hold) - hold_final)
meas tran t_after when error_after=0.1m fall=last from=50u to=89.9u
meas tran hold_open find v(xch.xmirror.hold) at=90.9u
meas tran pd_min min v(pd) from=41u to=50u
meas tran t_edge when v(edge)=0.6 rise=1 from=40.2u
meas tran t_late when v(xch.xswitch.late)=1.5 rise=1 from=50u

let first_reset_us = t_first * 1e6
let settle_us = (t_after - 50u) * 1e6
let precharge_us = (t_late - 50u) * 1e6
let step_mv = (hold_open - hold_final) * 1000
print first_reset_us settle_us precharge_us step_mv pd_min
.endc
.end
