mirror loop gain at the amplifier's output, direct mode
.param iph=30n vcol=1.5 sweep=0
.include $ROOT/benches/fixture_core.spice

* middlebrook's double injection between the amplifier's output and what it drives
* (the pass gate to the cascode gate and the mode latch), voltage then current, on one
* copy. an inductor break here would hand that load to the ideal source.
xcore y y out reg core
vinject reg out dc 0 ac 1
iinject 0 out dc 0 ac 0

* the shunt gate's level at the input current (ystart, from the fixture), so that
* newton starts near it
.nodeset v(y)={ystart} v(xcore.xmirror.boost)=0

* newton lands on the mode latch's metastable point or fails outright without a
* shunt on every node; 300 gohm draws about 10 pa, far below the 108 na the loops carry
.options rshunt=3e11
.csparam vmid={vdd/2}
.csparam sweep_run={sweep}
.control
set num_threads=1
op
if v(xcore.xswitch.direct) lt vmid
  echo error: the mode latch did not settle in direct mode
  quit 1
end
ac dec 40 100 1g
let voltage_ratio = -v(out) / v(reg)
set voltage_plot = $curplot
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 100 1g
let current_in = -i(vinject)
let current_ratio = -(current_in - 1) / current_in
let voltage_ratio = {$voltage_plot}.voltage_ratio
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain) * 180 / pi
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
* the continuous phase can leave (-360, 0] where the loop is unstable, so it is
* wrapped back before the margin is taken
let pm_deg = 180 + phase_ugf - 360 * ceil(phase_ugf / 360)
print pm_deg ugf_hz
* the whole curve, for the datasheet's plots
if sweep_run gt 0.5
  set wr_singlescale
  set wr_vecnames
  wrdata loop_gain.dat gain_db phase_deg
end
.endc
.end
