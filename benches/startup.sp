first frames after a supply ramp from 0 V, one read by pwm at 1 nA and one in direct mode at 1 uA
.param iph=1n vcol=1.5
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
iph pd 0 {iph}
xch vdd vdig 0 pd vrst vref ibias col rst az edge channel
cedge edge 0 5f

* az and rst high with vdig through the ramp and the first reset
.param tfirst={nfirst*tclk} tfirst_release={tfirst+kstretch*tclk}
vaz_in az_s 0 pwl(0 0 {tramp} {vdig} {tramp+tfirst} {vdig} {tramp+tfirst+1n} 0)
raz_in az_s az 1k
vrst_in rst_s 0 pwl(0 0 {tramp} {vdig} {tramp+tfirst_release} {vdig} {tramp+tfirst_release+1n} 0)
rrst_in rst_s rst 1k

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam vcol_now={vcol}
.csparam release={tramp+tfirst_release}
.csparam clock={tclk}
.csparam edge_to_strobe={tes}
.csparam window={twin}
.csparam vmid_dig={vdig/2}
.control
set num_threads=1
let edge_early = 0
compose currents values 1n 1u
let index = 0
while index lt length(currents)
  let iph_value = currents[index]
  alterparam iph = $&iph_value
  reset
  if iph_value lt 100n
    let tstop = release + 0.2u + 1.6 * 72f / iph_value
    let tmax = (1.2u + 1.6 * 72f / iph_value) / 4000
  else
    let tstop = release + 0.4u + edge_to_strobe
    let tmax = 5n
  end
  * the pwm frame stops at its edge
  delete all
  if iph_value lt 100n
    stop when time > $&release when v(edge) > $&vmid_dig
  end
  tran $&tmax $&tstop 0 $&tmax

  * edge is measured only after rst's release, and must be low in the clock before it
  let t_start = -1
  meas tran t_start when v(rst)=$&vmid_dig fall=1
  if t_start lt 0
    echo error: rst never fell at $&iph_value A
    quit 1
  end
  let t_from = t_start - clock
  let t_to = t_start - 1n
  let edge_high = -1
  meas tran edge_high max v(edge) from=$&t_from to=$&t_to
  if edge_high lt -0.5
    echo error: no edge level before the release at $&iph_value A
    quit 1
  end
  if edge_high gt vmid_dig
    let edge_early = edge_early + 1
  end
  * a first frame with no edge is a dark frame, as the logic presents it
  let t_edge = -1
  meas tran t_edge when v(edge)=$&vmid_dig rise=1 from=$&t_start
  if t_edge lt 0
    if iph_value lt 100n
      echo record pwm $&iph_value $&t_start dark
    else
      echo record direct $&iph_value $&vcol_now dark
    end
    let index = index + 1
    continue
  end

  if iph_value lt 100n
    echo record pwm $&iph_value $&t_start $&t_edge
  else
    let t_to = t_edge + edge_to_strobe
    let t_from = t_to - window
    let icol = 1
    meas tran icol avg i(vcol_src) from=$&t_from to=$&t_to
    if icol gt 0.5
      echo error: no column reading at $&iph_value A
      quit 1
    end
    echo record direct $&iph_value $&vcol_now $&icol
  end
  let index = index + 1
end
print edge_early
.endc
.end
