order of the sample, pre-charge and regulation edges at az's rise and fall, from the operating point and after a 10 uA frame
.param iph=10u vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/timing.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* two resets as the logic drives them: the first from the operating point, the second
* after a short bright frame, with the light stepping off 10 clocks into it
.param tframe=2u
.param tsecond={trelease+tframe}
.param tsecond_az={tsecond+naz*tclk} tsecond_release={tsecond_az+kstretch*tclk}
vaz_in az_s 0 pwl(0 0 {tstart} 0 {tstart+1n} {vdig} {taz} {vdig} {taz+1n} 0
+ {tsecond} 0 {tsecond+1n} {vdig} {tsecond_az} {vdig} {tsecond_az+1n} 0)
raz_in az_s az 1k
vrst_in rst_s 0 pwl(0 {vdig} {trelease} {vdig} {trelease+1n} 0
+ {tsecond} 0 {tsecond+1n} {vdig} {tsecond_release} {vdig} {tsecond_release+1n} 0)
rrst_in rst_s rst 1k
iph pd 0 pwl(0 0 {trelease} 0 {trelease+10n} {iph} {tsecond+10*tclk} {iph} {tsecond+10*tclk+10n} 0)

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam rise1={tstart}
.csparam fall1={taz}
.csparam rise2={tsecond}
.csparam fall2={tsecond_az}
.csparam vhigh={0.9*vdd}
.csparam vlow={0.1*vdd}
.control
set num_threads=1
save v(xch.sample) v(xch.charge) v(xch.reg) v(xch.reg_b) v(xch.xswitch.late) v(xch.xmirror.hold)
let tstop = fall2 + 500n
tran 1n $&tstop 0 20n

* Both switches on hold are NMOS whose lower terminal sits at the hold level (nbias is
* within about 10 mV of it), so each is counted as on from the moment its gate rises
* past hold and as off only once its gate is back below hold, where it has no channel.
* Regulation is counted as ending at the first move of late, reg_b or reg, taken at
* 10 % of the supply from the rail each leaves.
let phase = 1
compose rises values $&rise1 $&rise2
compose falls values $&fall1 $&fall2
compose fall_margins values 0 0
compose rise_margins values 0 0
while phase le 2
  let t_rise = rises[phase - 1]
  let t_rise_end = t_rise + 2u
  let t_charge_off = -1
  let t_sample_on = -1
  meas tran t_charge_off when v(xch.charge)=v(xch.xmirror.hold) fall=1 from=$&t_rise to=$&t_rise_end
  meas tran t_sample_on when v(xch.sample)=v(xch.xmirror.hold) rise=1 from=$&t_rise to=$&t_rise_end
  if t_charge_off lt 0 or t_sample_on lt 0
    echo error: no pre-charge or sample edge after az rose in phase $&phase
    quit 1
  end
  let rise_margins[phase - 1] = t_sample_on - t_charge_off

  let t_fall = falls[phase - 1]
  let t_fall_end = t_fall + 400n
  let t_sample_off = -1
  let t_late_off = -1
  let t_reg_b_on = -1
  let t_reg_off = -1
  meas tran t_sample_off when v(xch.sample)=v(xch.xmirror.hold) fall=1 from=$&t_fall to=$&t_fall_end
  meas tran t_late_off when v(xch.xswitch.late)=$&vhigh fall=1 from=$&t_fall to=$&t_fall_end
  meas tran t_reg_b_on when v(xch.reg_b)=$&vlow rise=1 from=$&t_fall to=$&t_fall_end
  meas tran t_reg_off when v(xch.reg)=$&vhigh fall=1 from=$&t_fall to=$&t_fall_end
  if t_sample_off lt 0 or t_late_off lt 0 or t_reg_b_on lt 0 or t_reg_off lt 0
    echo error: no sample or regulation edge after az fell in phase $&phase
    quit 1
  end
  let t_regulation_end = t_late_off
  if t_reg_b_on lt t_regulation_end
    let t_regulation_end = t_reg_b_on
  end
  if t_reg_off lt t_regulation_end
    let t_regulation_end = t_reg_off
  end
  let fall_margins[phase - 1] = t_regulation_end - t_sample_off
  let phase = phase + 1
end

let fall_margin_first_ns = fall_margins[0] * 1e9
let fall_margin_second_ns = fall_margins[1] * 1e9
let rise_margin_first_ns = rise_margins[0] * 1e9
let rise_margin_second_ns = rise_margins[1] * 1e9
let fall_margin_ns = vecmin(fall_margins) * 1e9
let rise_margin_ns = vecmin(rise_margins) * 1e9
compose margins values 0 0
let margins[0] = fall_margin_ns
let margins[1] = rise_margin_ns
let order_margin_ns = vecmin(margins)
print fall_margin_first_ns fall_margin_second_ns rise_margin_first_ns rise_margin_second_ns
print fall_margin_ns rise_margin_ns order_margin_ns
.endc
.end
