order of the sample, pre-charge and regulation edges at az's rise and fall, from a supply ramp and after a 10 uA frame
.param iph=10u vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/timing.spice

* supplies and bench levels ramp together from 0 V
.param tramp=1u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vdig vdig 0 pwl(0 0 {tramp} {vdig})
vrst_src vrst_s 0 pwl(0 0 {tramp} {vrst})
rrst_src vrst_s vrst 1k
vref_src vref_s 0 pwl(0 0 {tramp} {vref})
rref_src vref_s vref 1k
cvref vref 0 1p
vcol_src col_s 0 pwl(0 0 {tramp} {vcol})
rcol_src col_s col 5k
ccol col 0 {ccol}

* bias from a pmos mirror on vdd, so that ibias never rises above the supply
iref_src pbias 0 100n
xmbias_ref pbias pbias vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xmbias_out ibias pbias vdd vdd sg13_hv_pmos w=1u l=10u ng=1
rbias_src ibias 0 1g

cpd pd 0 {cpd}
xch vdd vdig 0 pd vrst vref ibias col rst az edge channel
cedge edge 0 5f

* two resets as the logic drives them: the first after power-up, high with vdig
* through the ramp, the second after a short bright frame whose light steps off 10
* clocks into it
.param tfirst={tramp+nfirst*tclk} tfirst_release={tfirst+kstretch*tclk}
.param tsecond={tfirst_release+2u}
.param tsecond_az={tsecond+naz*tclk} tsecond_release={tsecond_az+kstretch*tclk}
vaz_in az_s 0 pwl(0 0 {tramp} {vdig} {tfirst} {vdig} {tfirst+1n} 0
+ {tsecond} 0 {tsecond+1n} {vdig} {tsecond_az} {vdig} {tsecond_az+1n} 0)
raz_in az_s az 1k
vrst_in rst_s 0 pwl(0 0 {tramp} {vdig} {tfirst_release} {vdig} {tfirst_release+1n} 0
+ {tsecond} 0 {tsecond+1n} {vdig} {tsecond_release} {vdig} {tsecond_release+1n} 0)
rrst_in rst_s rst 1k
iph pd 0 pwl(0 0 {tfirst_release} 0 {tfirst_release+10n} {iph}
+ {tsecond+10*tclk} {iph} {tsecond+10*tclk+10n} 0)

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam rise1={tramp}
.csparam fall1={tfirst}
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
* 10 % of the supply from the rail each leaves. The first phase is timed from the end
* of the ramp, before which no gate has a defined level.
let phase = 1
compose rises values $&rise1 $&rise2
compose falls values $&fall1 $&fall2
compose fall_margins values 0 0
compose rise_margins values 0 0
while phase le 2
  let t_rise = rises[phase - 1]
  let t_fall = falls[phase - 1]
  let t_charge_off = -1
  let t_sample_on = -1
  meas tran t_charge_off when v(xch.charge)=v(xch.xmirror.hold) fall=1 from=$&t_rise to=$&t_fall
  meas tran t_sample_on when v(xch.sample)=v(xch.xmirror.hold) rise=1 from=$&t_rise to=$&t_fall
  if t_charge_off lt 0 or t_sample_on lt 0
    echo error: no pre-charge or sample edge while az was high in phase $&phase
    quit 1
  end
  let rise_margins[phase - 1] = t_sample_on - t_charge_off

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
