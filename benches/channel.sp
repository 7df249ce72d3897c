whole channel with the logic in d_cosim, short clocked frames at typical inputs
.param vcol=1.5
.param tclk=50n toff=15n
.include $ROOT/spice/channel.spice
.include $ROOT/benches/fixture.spice
vdd vdd 0 {vdd}
vdig vdig 0 {vdig}

* frame schedule in clocks: rst rise, rst fall, strobe
*   dark   0     20    276
*   1 nA   278   286   1766
*   8 nA   1768  1776  2006
*   30 nA  2008  2016  2466
*   1 uA   2468  2476  2876
*   10 uA  2878  2886  3286
*   1 nA   3288  3296  4776   (after the 10 uA frame, minimum rst width of 8 clocks)
* rst and frame move 5 ns after a rising clock edge; the light steps while rst is high
vclk_in clk_s 0 pulse(0 {vdig} 10n 1n 1n 24n {tclk})
rclk_in clk_s clk 1k
vrst_in rst_s 0 pwl(0 {vdig}
+ {toff+20*tclk} {vdig} {toff+20*tclk+1n} 0
+ {toff+278*tclk} 0 {toff+278*tclk+1n} {vdig} {toff+286*tclk} {vdig} {toff+286*tclk+1n} 0
+ {toff+1768*tclk} 0 {toff+1768*tclk+1n} {vdig} {toff+1776*tclk} {vdig} {toff+1776*tclk+1n} 0
+ {toff+2008*tclk} 0 {toff+2008*tclk+1n} {vdig} {toff+2016*tclk} {vdig} {toff+2016*tclk+1n} 0
+ {toff+2468*tclk} 0 {toff+2468*tclk+1n} {vdig} {toff+2476*tclk} {vdig} {toff+2476*tclk+1n} 0
+ {toff+2878*tclk} 0 {toff+2878*tclk+1n} {vdig} {toff+2886*tclk} {vdig} {toff+2886*tclk+1n} 0
+ {toff+3288*tclk} 0 {toff+3288*tclk+1n} {vdig} {toff+3296*tclk} {vdig} {toff+3296*tclk+1n} 0)
rrst_in rst_s rst 1k
vframe_in frame_s 0 pwl(0 0
+ {toff+276*tclk} 0 {toff+276*tclk+1n} {vdig} {toff+277*tclk} {vdig} {toff+277*tclk+1n} 0
+ {toff+1766*tclk} 0 {toff+1766*tclk+1n} {vdig} {toff+1767*tclk} {vdig} {toff+1767*tclk+1n} 0
+ {toff+2006*tclk} 0 {toff+2006*tclk+1n} {vdig} {toff+2007*tclk} {vdig} {toff+2007*tclk+1n} 0
+ {toff+2466*tclk} 0 {toff+2466*tclk+1n} {vdig} {toff+2467*tclk} {vdig} {toff+2467*tclk+1n} 0
+ {toff+2876*tclk} 0 {toff+2876*tclk+1n} {vdig} {toff+2877*tclk} {vdig} {toff+2877*tclk+1n} 0
+ {toff+3286*tclk} 0 {toff+3286*tclk+1n} {vdig} {toff+3287*tclk} {vdig} {toff+3287*tclk+1n} 0
+ {toff+4776*tclk} 0 {toff+4776*tclk+1n} {vdig} {toff+4777*tclk} {vdig} {toff+4777*tclk+1n} 0)
rframe_in frame_s frame 1k
iph pd 0 pwl(0 0
+ {toff+279*tclk} 0 {toff+279*tclk+10n} 1n
+ {toff+1769*tclk} 1n {toff+1769*tclk+10n} 8n
+ {toff+2009*tclk} 8n {toff+2009*tclk+10n} 30n
+ {toff+2469*tclk} 30n {toff+2469*tclk+10n} 1u
+ {toff+2879*tclk} 1u {toff+2879*tclk+10n} 10u
+ {toff+3289*tclk} 10u {toff+3289*tclk+10n} 1n)

* logic: edge, clock, reset and strobe in, count and flags out
.model to_digital adc_bridge in_low={vdig/2} in_high={vdig/2}
.model to_analog dac_bridge out_low=0 out_high={vdig} t_rise=1n t_fall=1n
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/channel_logic_cosim.vvp"]
abridge_in [clk rst edge frame] [clk_d rst_d edge_d frame_d] to_digital
alogic [frame_d edge_d rst_d clk_d]
+ [valid_d direct_d c18_d c17_d c16_d c15_d c14_d c13_d c12_d c11_d c10_d
+  c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] logic
abridge_out [valid_d direct_d c18_d c17_d c16_d c15_d c14_d c13_d c12_d c11_d
+ c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [valid direct c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2
+ c1 c0] to_analog
cclk clk 0 5f
crst rst 0 5f
cframe frame 0 5f

* the count as one value, for reading only
bcount count 0 v = u(v(c0)-0.6) + 2*u(v(c1)-0.6) + 4*u(v(c2)-0.6)
+ + 8*u(v(c3)-0.6) + 16*u(v(c4)-0.6) + 32*u(v(c5)-0.6) + 64*u(v(c6)-0.6)
+ + 128*u(v(c7)-0.6) + 256*u(v(c8)-0.6) + 512*u(v(c9)-0.6)
+ + 1024*u(v(c10)-0.6) + 2048*u(v(c11)-0.6) + 4096*u(v(c12)-0.6)
+ + 8192*u(v(c13)-0.6) + 16384*u(v(c14)-0.6) + 32768*u(v(c15)-0.6)
+ + 65536*u(v(c16)-0.6) + 131072*u(v(c17)-0.6) + 262144*u(v(c18)-0.6)

.options method=gear reltol=1e-4
.control
set num_threads=1
save count direct valid i(vcol_src) v(edge) v(pd)
tran 1n 239u 0 10n
compose currents values 0 1n 8n 30n 1u 10u 1n
compose strobes values 276 1766 2006 2466 2876 3286 4776
let frame_index = 0
while frame_index lt 7
  let current = currents[frame_index]
  let t_read = 15n + (strobes[frame_index] + 2) * 50n
  let t_from = 15n + (strobes[frame_index] - 100) * 50n
  let t_to = 15n + strobes[frame_index] * 50n
  meas tran count_read find v(count) at=$&t_read
  meas tran direct_read find v(direct) at=$&t_read
  meas tran valid_read find v(valid) at=$&t_read
  meas tran icol_read avg i(vcol_src) from=$&t_from to=$&t_to
  let direct_bit = direct_read gt 0.6
  let valid_bit = valid_read gt 0.6
  echo record frame $&current $&count_read $&direct_bit $&icol_read $&valid_bit
  let frame_index = frame_index + 1
end
.endc
.end
