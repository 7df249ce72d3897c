whole channel with the logic in d_cosim, short clocked frames at typical inputs
.param vcol=1.5
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/timing.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* frame schedule in clocks: the bench's rst rises at r (from power-up in the dark frame) and
* falls naz clocks later, rst_pd falls kstretch + 1 clocks after that, and the strobe comes
* w clocks after rst_pd's fall. pwm frames are strobed 25 % after the nominal edge (90 fC
* against 72 fC), direct frames tes after it. rst and frame move 5 ns after a rising clock
* edge; the light steps while az is high. The channel bench runs the frames as four
* decks from their own power-up (part 1: dark and 7.5 nA, part 2: 3.5 and 33 nA,
* part 3: 10 uA then 3.5 nA, part 4: 1 uA), so that no single run passes 5 minutes
* of CPU.
* Each deck ends tkick after one more rst rise, so that the reset after every frame,
* its last included, is watched on vrst. The kick comes about 50 ns after the rise, at
* the clock edge that raises rst_pd.
.param toff=15n tlight={10*tclk} tkick=1u
.param part=0
.param i1={part == 2 ? 3.5n : part == 3 ? 10u : part == 4 ? 1u : 0}
+ i2={part == 1 ? 7.5n : part == 2 ? 33n : 3.5n} i3=7.5n
+ i4=33n i5=1u i6=10u i7=3.5n
.param frames={part == 0 ? 7 : part == 4 ? 1 : 2}
.param w1={i1 == 0 ? 256 : i1 > 20n ? ceil((90f/i1+tes)/tclk) : ceil(90f/i1/tclk)}
+ w2={i2 > 20n ? ceil((90f/i2+tes)/tclk) : ceil(90f/i2/tclk)}
+ w3={i3 > 20n ? ceil((90f/i3+tes)/tclk) : ceil(90f/i3/tclk)}
+ w4={i4 == 0 ? 256 : i4 > 20n ? ceil((90f/i4+tes)/tclk) : ceil(90f/i4/tclk)}
+ w5={ceil((90f/i5+tes)/tclk)} w6={ceil((90f/i6+tes)/tclk)} w7={ceil(90f/i7/tclk)}
.param r1=-1 s1={r1+naz+kstretch+1+w1}
.param r2={s1+2} s2={r2+naz+kstretch+1+w2}
.param r3={s2+2} s3={r3+naz+kstretch+1+w3}
.param r4={s3+2} s4={r4+naz+kstretch+1+w4}
.param r5={s4+2} s5={r5+naz+kstretch+1+w5}
.param r6={s5+2} s6={r6+naz+kstretch+1+w6}
.param r7={s6+2} s7={r7+naz+kstretch+1+w7}
.param r8={s7+2}

vclk_in clk_s 0 pulse(0 {vdig} 10n 1n 1n 24n {tclk})
rclk_in clk_s clk 1k
vreset_in reset_s 0 pwl(0 {vdig}
+ {toff+(r1+naz)*tclk} {vdig} {toff+(r1+naz)*tclk+1n} 0
+ {toff+r2*tclk} 0 {toff+r2*tclk+1n} {vdig} {toff+(r2+naz)*tclk} {vdig} {toff+(r2+naz)*tclk+1n} 0
+ {toff+r3*tclk} 0 {toff+r3*tclk+1n} {vdig} {toff+(r3+naz)*tclk} {vdig} {toff+(r3+naz)*tclk+1n} 0
+ {toff+r4*tclk} 0 {toff+r4*tclk+1n} {vdig} {toff+(r4+naz)*tclk} {vdig} {toff+(r4+naz)*tclk+1n} 0
+ {toff+r5*tclk} 0 {toff+r5*tclk+1n} {vdig} {toff+(r5+naz)*tclk} {vdig} {toff+(r5+naz)*tclk+1n} 0
+ {toff+r6*tclk} 0 {toff+r6*tclk+1n} {vdig} {toff+(r6+naz)*tclk} {vdig} {toff+(r6+naz)*tclk+1n} 0
+ {toff+r7*tclk} 0 {toff+r7*tclk+1n} {vdig} {toff+(r7+naz)*tclk} {vdig} {toff+(r7+naz)*tclk+1n} 0
+ {toff+r8*tclk} 0 {toff+r8*tclk+1n} {vdig})
rreset_in reset_s reset 1k
vframe_in frame_s 0 pwl(0 0
+ {toff+s1*tclk} 0 {toff+s1*tclk+1n} {vdig} {toff+(s1+1)*tclk} {vdig} {toff+(s1+1)*tclk+1n} 0
+ {toff+s2*tclk} 0 {toff+s2*tclk+1n} {vdig} {toff+(s2+1)*tclk} {vdig} {toff+(s2+1)*tclk+1n} 0
+ {toff+s3*tclk} 0 {toff+s3*tclk+1n} {vdig} {toff+(s3+1)*tclk} {vdig} {toff+(s3+1)*tclk+1n} 0
+ {toff+s4*tclk} 0 {toff+s4*tclk+1n} {vdig} {toff+(s4+1)*tclk} {vdig} {toff+(s4+1)*tclk+1n} 0
+ {toff+s5*tclk} 0 {toff+s5*tclk+1n} {vdig} {toff+(s5+1)*tclk} {vdig} {toff+(s5+1)*tclk+1n} 0
+ {toff+s6*tclk} 0 {toff+s6*tclk+1n} {vdig} {toff+(s6+1)*tclk} {vdig} {toff+(s6+1)*tclk+1n} 0
+ {toff+s7*tclk} 0 {toff+s7*tclk+1n} {vdig} {toff+(s7+1)*tclk} {vdig} {toff+(s7+1)*tclk+1n} 0)
rframe_in frame_s frame 1k
iph pd 0 pwl(0 {i1}
+ {toff+r2*tclk+tlight} {i1} {toff+r2*tclk+tlight+10n} {i2}
+ {toff+r3*tclk+tlight} {i2} {toff+r3*tclk+tlight+10n} {i3}
+ {toff+r4*tclk+tlight} {i3} {toff+r4*tclk+tlight+10n} {i4}
+ {toff+r5*tclk+tlight} {i4} {toff+r5*tclk+tlight+10n} {i5}
+ {toff+r6*tclk+tlight} {i5} {toff+r6*tclk+tlight+10n} {i6}
+ {toff+r7*tclk+tlight} {i6} {toff+r7*tclk+tlight+10n} {i7})

* logic: edge, clock, reset and strobe in; count, flags, az and rst_pd out
.model to_digital adc_bridge in_low={vdig/2} in_high={vdig/2}
.model to_analog dac_bridge out_low=0 out_high={vdig} t_rise=1n t_fall=1n
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/channel_logic_cosim.vvp"]
abridge_in [clk reset edge frame] [clk_d reset_d edge_d frame_d] to_digital
alogic [frame_d edge_d reset_d clk_d]
+ [rst_pd_d az_d valid_d direct_d c18_d c17_d c16_d c15_d c14_d c13_d c12_d c11_d c10_d
+  c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] logic
abridge_out [valid_d direct_d c18_d c17_d c16_d c15_d c14_d c13_d c12_d c11_d
+ c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [valid direct c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2
+ c1 c0] to_analog
cclk clk 0 5f
creset reset 0 5f
cframe frame 0 5f

* az and rst_pd into the channel as in the plain decks. Before the first clock the
* logic's registers are unknown, and ngspice starts them at 0; a source in series
* holds rst high until the first clock edge, as the plain decks start, so that the
* operating point is found with the latch cleared.
abridge_control [az_d rst_pd_d] [az_s rst_logic] to_analog
vrst_unknown rst_s rst_logic pwl(0 {vdig} 9n {vdig} 10n 0)
raz_in az_s az 1k
rrst_in rst_s rst 1k

* the count as one value, for reading only
bcount count 0 v = u(v(c0)-0.6) + 2*u(v(c1)-0.6) + 4*u(v(c2)-0.6)
+ + 8*u(v(c3)-0.6) + 16*u(v(c4)-0.6) + 32*u(v(c5)-0.6) + 64*u(v(c6)-0.6)
+ + 128*u(v(c7)-0.6) + 256*u(v(c8)-0.6) + 512*u(v(c9)-0.6)
+ + 1024*u(v(c10)-0.6) + 2048*u(v(c11)-0.6) + 4096*u(v(c12)-0.6)
+ + 8192*u(v(c13)-0.6) + 16384*u(v(c14)-0.6) + 32768*u(v(c15)-0.6)
+ + 65536*u(v(c16)-0.6) + 131072*u(v(c17)-0.6) + 262144*u(v(c18)-0.6)

.options method=gear reltol=1e-4
.csparam offset={toff}
.csparam clock={tclk}
.csparam edge_to_strobe={tes}
.csparam window={twin}
.csparam kick_window={tkick}
.csparam vmid_dig={vdig/2}
.csparam c1={i1}
.csparam c2={i2}
.csparam c3={i3}
.csparam c4={i4}
.csparam c5={i5}
.csparam c6={i6}
.csparam c7={i7}
.csparam frame_count={frames}
.csparam rise1={r1}
.csparam rise2={r2}
.csparam rise3={r3}
.csparam rise4={r4}
.csparam rise5={r5}
.csparam rise6={r6}
.csparam rise7={r7}
.csparam rise8={r8}
.csparam strobe1={s1}
.csparam strobe2={s2}
.csparam strobe3={s3}
.csparam strobe4={s4}
.csparam strobe5={s5}
.csparam strobe6={s6}
.csparam strobe7={s7}
.control
set num_threads=1
save count direct valid i(vcol_src) v(edge) v(pd) v(rst) v(vrst)
compose strobes values $&strobe1 $&strobe2 $&strobe3 $&strobe4 $&strobe5 $&strobe6 $&strobe7
compose rises values $&rise1 $&rise2 $&rise3 $&rise4 $&rise5 $&rise6 $&rise7 $&rise8
let tstop = offset + rises[frame_count] * clock + kick_window
tran 1n $&tstop 0 10n
compose currents values $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7
let frame_index = 0
while frame_index lt frame_count
  let current = currents[frame_index]
  let t_rise = offset + rises[frame_index] * clock
  if t_rise lt 0
    let t_rise = 0
  end
  let t_strobe = offset + strobes[frame_index] * clock
  let t_read = t_strobe + 2 * clock
  meas tran count_read find v(count) at=$&t_read
  meas tran direct_read find v(direct) at=$&t_read
  meas tran valid_read find v(valid) at=$&t_read
  let direct_bit = direct_read gt vmid_dig
  let valid_bit = valid_read gt vmid_dig

  * the edge counts only after rst_pd's release; a direct frame is strobed at least tes after it
  let t_release = -1
  meas tran t_release when v(rst)=$&vmid_dig fall=1 from=$&t_rise
  if t_release lt 0 or t_release gt t_strobe
    echo error: rst_pd did not fall before the strobe of frame $&frame_index
    quit 1
  end
  * a frame with no edge before its strobe is read as the logic presents it, so
  * only a direct frame has an edge to time
  if direct_bit
    let t_edge = -1
    meas tran t_edge when v(edge)=$&vmid_dig rise=1 from=$&t_release to=$&t_strobe
    if t_edge lt 0 or t_strobe - t_edge lt edge_to_strobe
      echo error: frame $&frame_index is flagged direct but not strobed tes after an edge
      quit 1
    end
  end

  let t_from = t_strobe - window
  let icol_read = 1
  meas tran icol_read avg i(vcol_src) from=$&t_from to=$&t_strobe
  if icol_read gt 0.5
    echo error: no column reading in frame $&frame_index
    quit 1
  end
  echo record frame $&current $&count_read $&direct_bit $&icol_read $&valid_bit

  * vrst through the reset that follows, against its level just before
  let t_next = offset + rises[frame_index + 1] * clock
  let t_before = t_next - 100n
  let t_after = t_next + kick_window
  let vrst_level = -1
  let vrst_high = -1
  let vrst_low = -1
  meas tran vrst_level avg v(vrst) from=$&t_before to=$&t_next
  meas tran vrst_high max v(vrst) from=$&t_next to=$&t_after
  meas tran vrst_low min v(vrst) from=$&t_next to=$&t_after
  if vrst_level lt 0 or vrst_high lt 0 or vrst_low lt 0
    echo error: no vrst level at the reset after frame $&frame_index
    quit 1
  end
  let kick = vrst_high - vrst_level
  if vrst_level - vrst_low gt kick
    let kick = vrst_level - vrst_low
  end
  echo kick after $&current $&kick
  let frame_index = frame_index + 1
end
.endc
.end
