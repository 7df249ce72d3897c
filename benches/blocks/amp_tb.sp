amp block testbench
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../xschem/amp.spice
.param vsup=3.3 iz=130n vcol=0.5

vdd vdd 0 {vsup}
vhalf half 0 {vsup/2}
vref vref 0 1.5

* bias diode as drawn in the channel
xbias nbias nbias 0 0 sg13_hv_nmos w=4u l=50u ng=1
ibias vdd nbias 100n
rbias nbias 0 1g

* comparator on the 30 nA ramp
vdd_fast vdd_fast 0 {vsup}
xfast vref pd_fast out_fast 0 vdd_fast nbias vdd_fast 0 amp
cout_fast out_fast 0 40f
cpd_fast pd_fast 0 60f
iph_fast pd_fast 0 30n
vstart_fast start_fast 0 1.6
shold_fast start_fast pd_fast hold_fast 0 hold
vhold_fast hold_fast 0 pwl(0 1 200n 1 201n 0)

* comparator on the 20 pA ramp
xslow vref pd_slow out_slow 0 vdd nbias vdd 0 amp
cout_slow out_slow 0 40f
cpd_slow pd_slow 0 60f
iph_slow pd_slow 0 20p
vstart_slow start_slow 0 1.52
shold_slow start_slow pd_slow hold_slow 0 hold
vhold_slow hold_slow 0 pwl(0 1 2u 1 2.001u 0)

.model hold sw vt=0.5 vh=0.01 ron=1k roff=1e15

* direct mode loop, broken at reg for ac
vdd_loop vdd_loop 0 {vsup}
vx x 0 {vsup-0.3}
xloop x z out_loop vdd_loop 0 nbias vdd_loop 0 amp
xm4 col reg z vdd sg13_hv_pmos w=10u l=0.5u ng=1
iz vdd z {iz}
cz z 0 60f
rcol col col_held 1k
vcol col_held 0 {vcol}
lbreak out_loop reg 1e3
cinject reg inject 1
vinject inject 0 dc 0 ac 1

.options method=gear reltol=1e-4

.control
set num_threads=1

tran 0.2n 700n
meas tran t_pd when v(pd_fast)=1.5 fall=1
meas tran t_out when v(out_fast)=v(half) rise=1
meas tran i_idle avg i(vdd_fast) from=100n to=190n
meas tran i_fired avg i(vdd_fast) from=650n to=700n
meas tran out_high find v(out_fast) at=700n
let td_ns = (t_out - t_pd)*1e9
let idd_idle_ua = -i_idle*1e6
let idd_fired_ua = -i_fired*1e6
print td_ns idd_idle_ua idd_fired_ua out_high

tran 10n 80u
meas tran t_pd_slow when v(pd_slow)=1.5 fall=1
meas tran t_out_slow when v(out_slow)=v(half) rise=1
meas tran pd_at_out find v(pd_slow) when v(out_slow)=v(half) rise=1
meas tran t10 when v(out_slow)=0.33 rise=1
meas tran t90 when v(out_slow)=2.97 rise=1
let td_slow_us = (t_out_slow - t_pd_slow)*1e6
let rise_slow_us = (t90 - t10)*1e6
let threshold_mv = (pd_at_out - 1.5)*1000
print td_slow_us rise_slow_us threshold_mv

foreach current 130n 10.1u
  foreach column 0.5 2.5
    alter iz dc=$current
    alter vcol dc=$column
    op
    let dc_error_mv = (v(z) - v(x))*1000
    let reg_v = v(reg)
    let idd_direct_ua = -i(vdd_loop)*1e6
    echo "iz $current vcol $column"
    print dc_error_mv reg_v idd_direct_ua
    ac dec 50 1k 1g
    let loop_gain = -v(out_loop)/v(reg)
    let gain_db = db(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)
    meas ac ugf when gain_db=0
    meas ac phase_at_ugf find phase_deg when gain_db=0
    let pm_deg = 180 + phase_at_ugf
    let ugf_mhz = ugf/1e6
    let dc_gain_db = gain_db[0]
    print pm_deg ugf_mhz dc_gain_db
    destroy all
  end
end
.endc
.end
