pd_reset block testbench
.lib cornerMOShv.lib mos_tt
.include ../../xschem/pd_reset.spice
.param vsup=3.3

vdd vdd 0 {vsup}
vhalf half 0 {vsup/2}
vrst vrst 0 2.7
vpulse pulse 0 pwl(0 0 100n 0 101n {vsup} 300n {vsup} 301n 0)
rdrive pulse rst_hv 1k

* reset from 1.5 V and from 3.0 V
xlow pd_low vrst rst_hv vdd 0 pd_reset
cpd_low pd_low 0 60f
vstart_low start_low 0 1.5
shold_low start_low pd_low hold 0 hold
xhigh pd_high vrst rst_hv vdd 0 pd_reset
cpd_high pd_high 0 60f
vstart_high start_high 0 3.0
shold_high start_high pd_high hold 0 hold
vhold hold 0 pwl(0 1 99n 1 99.5n 0)
.model hold sw vt=0.5 vh=0.01 ron=1k roff=1e15

* switch held off, pd forced for leakage and capacitance
xoff pd_off vrst 0 vdd 0 pd_reset
vpd_off pd_off 0 dc 1.5 ac 1

.options method=gear reltol=1e-4

.control
set num_threads=1

tran 0.1n 500n
meas tran t_rise when v(rst_hv)=v(half) rise=1
meas tran t_low when v(pd_low)=2.699 rise=1
meas tran t_high when v(pd_high)=2.701 fall=1
meas tran v_before find v(pd_low) at=295n
meas tran v_after find v(pd_low) at=450n
let reset_low_ns = (t_low - t_rise)*1e9
let reset_high_ns = (t_high - t_rise)*1e9
let injection_mv = (v_after - v_before)*1000
let injection_fc = injection_mv*60e-3
print reset_low_ns reset_high_ns injection_mv injection_fc

* femtoampere currents need a tight abstol, which the transient does not tolerate
option abstol=1e-18
dc vpd_off 1.5 2.7 0.05
let leak_fa = i(vpd_off)*1e15
let leak_1v5_fa = leak_fa[0]
let leak_2v7_fa = leak_fa[length(leak_fa)-1]
let leak_mean_fa = mean(leak_fa)
print leak_1v5_fa leak_2v7_fa leak_mean_fa

ac lin 1 1meg 1meg
let cpd_ff = abs(imag(i(vpd_off)))/(2*pi*1meg)*1e15
print cpd_ff
.endc
.end
