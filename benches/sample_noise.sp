sampled noise of the idle-current sample, an estimate from .noise of the az configuration
.param iph=8n vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}
iph pd 0 dc {iph} ac 1

* az and rst held high
vaz_in az_s 0 {vdig}
raz_in az_s az 1k
vrst_in rst_s 0 {vdig}
rrst_in rst_s rst 1k

* current probes on the sink's drain and across the sample switch, open in the noise run
istep 0 xch.xmirror.w dc 0
iswitch xch.xmirror.w xch.xmirror.hold dc 0 ac 0

* corner temperature in kelvin
btemperature kelvin 0 v=temper+273.15

* starting guesses for the bias line, the sink and the az state
.param nbstart={vdd > 3.45 ? 0.64 : vdd < 3.15 ? 0.79 : 0.73}
.nodeset v(ibias)={nbstart} v(xch.nbias)={nbstart} v(xch.ncas)={nbstart+0.17}
.nodeset v(xch.xmirror.hold)={nbstart} v(xch.xmirror.w)={nbstart} v(xch.xmirror.sink_mid)=0.3
.nodeset v(xch.xswitch.vsw)=1.6 v(xch.xswitch.slow)=0 v(xch.xswitch.late)={vdd}
.nodeset v(xch.xswitch.q)=0 v(xch.xswitch.qb)={vdd} v(xch.xswitch.direct)=0
.nodeset v(xch.reg)={vdd} v(xch.reg_b)=0
.nodeset v(xch.x)={vdd-0.3} v(xch.z)={vdd-0.3} v(pd)={vrst}

* newton finds no operating point of the whole channel without a shunt on every node;
* 300 gohm draws a few pa from the hold node, far below the sink's idle current
.options rshunt=3e11
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17
.csparam fframe={fclk/2**19}
.csparam vmid={vdd/2}
.control
set num_threads=1
op
if abs(v(xch.xmirror.hold) - v(xch.xmirror.w)) gt 1m or v(xch.connect) gt vmid or v(xch.sample) lt 1
  echo error: the channel did not settle in its az configuration
  quit 1
end
let kelvin = v(kelvin)
set az_plot = $curplot

* noise slower than one 2^19-count frame is in the sample and in the reading alike,
* so it cancels and the integral starts at the frame rate
noise v(xch.xmirror.hold) iph dec 20 $&fframe 1g
set noise_plot = $curplot

* held half's transconductance, from a current step into the sink's drain
alter @istep[dc] = 1n
op
let hold_up = v(xch.xmirror.hold)
set up_plot = $curplot
alter @istep[dc] = -1n
op
let gm = 2n / ({$up_plot}.hold_up - v(xch.xmirror.hold))
set gm_plot = $curplot
alter @istep[dc] = 0

* the sample switch's channel noise 4kTg on the hold node, from its measured conductance.
* the kit's psp model gives a fully-on thick-oxide nmos negative thermal noise in .noise,
* so this is printed as the check on the switch's own term inside the total.
alter @iswitch[dc] = 2n
op
let drop_up = v(xch.xmirror.hold) - v(xch.xmirror.w)
set up_plot = $curplot
alter @iswitch[dc] = -2n
op
let gsw = 4n / ({$up_plot}.drop_up - (v(xch.xmirror.hold) - v(xch.xmirror.w)))
set gsw_plot = $curplot
alter @iswitch[dc] = 0
alter @iswitch[acmag] = 1
ac dec 20 $&fframe 1g
let psd = 4 * 1.380649e-23 * {$az_plot}.kelvin * {$gsw_plot}.gsw * mag(v(xch.xmirror.hold))^2
let area = integ(psd)

* figures
let hold_noise_uv = {$noise_plot}.onoise_total * 1e6
let switch_noise_uv = sqrt(real(area[length(area) - 1])) * 1e6
let held_gm_microsiemens = {$gm_plot}.gm * 1e6
let sample_noise_na = held_gm_microsiemens * hold_noise_uv * 1e-3
print hold_noise_uv switch_noise_uv held_gm_microsiemens sample_noise_na
.endc
.end
