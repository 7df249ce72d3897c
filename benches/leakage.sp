leakage into pd of the whole channel in pwm mode, pd held from 1.5 to 2.7 V
.param vhold=1.5
.include $ROOT/spice/channel.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
vrst_src vrst_s 0 {vrst}
rrst_src vrst_s vrst 1k
ibias_src vdd ibias 100n
rbias_src ibias 0 1g
vcol_src col_s 0 1.5
rcol_src col_s col 5k
vrst_in rst_s 0 pwl(0 {vdig} 1u {vdig} 1.001u 0)
rrst_in rst_s rst 1k
vaz_in az 0 0
vpd pd 0 {vhold}

* vref sits 0.1 V below the lowest held pd so that the comparator output stays
* low and cannot set the mode latch
vref_src vref 0 {vref-0.1}

xch vdd vdig 0 pd vrst vref ibias col rst az edge channel

* the hold node of the idle-current sample has no dc path with az low
.ic v(xch.xmirror.hold)=0.7

.options method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-18
.csparam vmid={vdd/2}
.control
set num_threads=1

* the latch is cleared by a reset pulse, because an operating point with rst low
* fails over to a transient one and leaves it metastable; the current into pd from
* the channel (against the photocurrent) is taken once everything has settled
compose holds values 1.5 1.8 2.1 2.4 2.7
let leak_pa = holds * 0
let index = 0
while index lt length(holds)
  let level = holds[index]
  alterparam vhold = $&level
  reset
  tran 20n 12u 0 20n
  meas tran current avg i(vpd) from=10u to=12u
  meas tran direct_end find v(xch.xswitch.direct) at=12u
  if direct_end gt vmid
    echo error: the mode latch is set
    quit 1
  end
  let leak_pa[index] = current * 1e12
  let index = index + 1
end
let leak_1v5_pa = leak_pa[0]
let leak_2v7_pa = leak_pa[length(leak_pa) - 1]
let leak_mean_pa = mean(leak_pa)
print leak_1v5_pa leak_2v7_pa leak_mean_pa
.endc
.end
