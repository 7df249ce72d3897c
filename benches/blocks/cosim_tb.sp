channel logic in d_cosim with icarus

* stimulus, 20 MHz clock with rising edges at 10 ns + k * 50 ns
* rst falls 5 ns after the edges at 210 ns and 5210 ns, the time origins of
* the two frames, and the edges arrive 60.3 and 100.3 clock periods later
vclk clk_src 0 pulse(0 1.2 10n 1n 1n 24n 50n)
vrst rst_src 0 pwl(0 1.2 215n 1.2 216n 0 5015n 0 5016n 1.2 5215n 1.2 5216n 0)
vedge edge_src 0 pwl(0 0 3225n 0 3226n 1.2 5100n 1.2 5101n 0 10225n 0 10226n 1.2)
vframe frame_src 0 pwl(0 0 4015n 0 4016n 1.2 4065n 1.2 4066n 0
+ 11015n 0 11016n 1.2 11065n 1.2 11066n 0)

rclk clk_src clk 1k
rrst rst_src rst 1k
redge edge_src edge 1k
rframe frame_src frame 1k

* logic
* ivlng takes the vvp file name as given, extension included. A missing
* file gives only a port count warning and outputs held at 0, so the
* counts are checked below.
.model to_digital adc_bridge in_low=0.6 in_high=0.6
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=1n t_fall=1n
.model dut d_cosim simulation="ivlng" sim_args=["../../cosim/channel_logic_cosim.vvp"]

abridge_in [clk rst edge frame] [clk_d rst_d edge_d frame_d] to_digital
adut [frame_d edge_d rst_d clk_d]
+ [valid_d direct_d c18_d c17_d c16_d c15_d c14_d c13_d c12_d c11_d c10_d
+  c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] dut
abridge_out [valid_d direct_d c18_d c17_d c16_d c15_d c14_d c13_d c12_d c11_d
+ c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [valid direct c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2
+ c1 c0] to_analog

* count as one analog value, for the printout only
bcount count 0 v = u(v(c0)-0.6) + 2*u(v(c1)-0.6) + 4*u(v(c2)-0.6)
+ + 8*u(v(c3)-0.6) + 16*u(v(c4)-0.6) + 32*u(v(c5)-0.6) + 64*u(v(c6)-0.6)
+ + 128*u(v(c7)-0.6) + 256*u(v(c8)-0.6) + 512*u(v(c9)-0.6)
+ + 1024*u(v(c10)-0.6) + 2048*u(v(c11)-0.6) + 4096*u(v(c12)-0.6)
+ + 8192*u(v(c13)-0.6) + 16384*u(v(c14)-0.6) + 32768*u(v(c15)-0.6)
+ + 65536*u(v(c16)-0.6) + 131072*u(v(c17)-0.6) + 262144*u(v(c18)-0.6)

.options noinit

.control
set num_threads=1
save count direct valid
tran 1n 12u
meas tran valid_before find v(valid) at=3.9u
meas tran count_direct find v(count) at=4.5u
meas tran direct_direct find v(direct) at=4.5u
meas tran valid_direct find v(valid) at=4.5u
meas tran count_dim find v(count) at=11.5u
meas tran direct_dim find v(direct) at=11.5u
meas tran valid_dim find v(valid) at=11.5u
echo "direct frame, edge at 60.3 clocks: count $&count_direct direct $&direct_direct V (expected 62, 1.2 V)"
echo "dim frame, edge at 100.3 clocks: count $&count_dim direct $&direct_dim V (expected 102, 0 V)"
rusage time
let bad = (valid_before gt 0.6) + (abs(count_direct - 62) gt 0.5) + (direct_direct lt 0.6)
let bad = bad + (valid_direct lt 0.6) + (abs(count_dim - 102) gt 0.5) + (direct_dim gt 0.6)
let bad = bad + (valid_dim lt 0.6)
if bad gt 0
  echo "cosim_tb: FAIL"
  quit 1
end
echo "cosim_tb: PASS"
.endc

.end
