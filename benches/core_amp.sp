amplifier alone, comparator delay on the 30 nA ramp
* comparator mode (Miller capacitor out): inp at vref, inn on a 60 fF node
* that 30 nA discharges from 1.6 V once the hold switch opens
vdd vdd 0 {vdd}
vref vref 0 {vref}
vhalf half 0 {vdd/2}
xbias nbias nbias 0 0 sg13_hv_nmos w=4u l=50u ng=1
ibias vdd nbias 100n
xamp vref pd out 0 vdd nbias vdd 0 amp
cout out 0 40f
cpd pd 0 60f
iph pd 0 30n
vstart start 0 1.6
shold start pd hold 0 hold
vhold hold 0 pwl(0 1 200n 1 201n 0)
.model hold sw vt=0.5 vh=0.01 ron=1k roff=1e15
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.2n 700n
meas tran t_pd when v(pd)=1.5 fall=1
meas tran t_out when v(out)=v(half) rise=1
let delay_ns = (t_out - t_pd) * 1e9
print delay_ns
.endc
.end
