mirror loop gain at the cascode gate reg, direct mode
.param iph=30n vcol=1.5
.include $ROOT/benches/fixture_core.spice

* middlebrook's double injection at reg: one copy takes a voltage, the other a current.
* an inductor break here would hand the cascode's gate load to the ideal source.
xvoltage y_v y_v out_v reg_v core
vinject_v reg_v out_v dc 0 ac 1
xcurrent y_i y_i out_i reg_i core
vinject_i reg_i out_i dc 0 ac 0
iinject_i 0 out_i dc 0 ac 1

* both copies start with the mode latch set, as after a comparator edge
.nodeset v(xvoltage.xswitch.q)={vdd} v(xvoltage.xswitch.qb)=0
.nodeset v(xcurrent.xswitch.q)={vdd} v(xcurrent.xswitch.qb)=0
.csparam vmid={vdd/2}

.control
set num_threads=1
op
if v(xvoltage.direct) lt vmid or v(xcurrent.direct) lt vmid
  echo error: the mode latch did not settle in direct mode
  quit 1
end
ac dec 40 100 1g
let voltage_ratio = -v(out_v) / v(reg_v)
let current_in = -i(vinject_i)
let current_ratio = -(current_in - 1) / current_in
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain) * 180 / pi
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
let pm_deg = 180 + phase_ugf
print pm_deg ugf_hz
.endc
.end
