# caelumpixel wide-dynamic-range pixel channel

One pixel channel of a wide-dynamic-range imaging chip in IHP SG13G2, on the 3.3 V
devices (sg13_hv_nmos, sg13_hv_pmos). It reads a photodiode from 20 pA to 10 uA,
about 114 dB, as one transfer with no gap at the handover, from a 3.0 to 3.6 V
supply at 0 to 70 C.

Dim light is read by pulse-width modulation. A PMOS switch resets the photodiode
node pd to vrst (2.7 V), the photocurrent discharges it, and the time T to reach
vref (1.5 V) is counted by the logic. When the comparator fires, a mode latch
moves the channel into direct mode: pd is switched onto the node x of a PMOS
flipped-voltage follower (FVF), and a regulated mirror copies the FVF's shunt
current, less the FVF bias, into the column line. One two-stage Miller amplifier
is the comparator in the first phase and the mirror's regulating amplifier in the
second. Its output reaches the mirror's cascode gate (reg below) through a pass
gate in the mode switch that is closed only while the amplifier regulates; in the
first phase the cascode gate is held at vss, so the comparator drives only the mode
latch. The technique follows "Wide Dynamic Range Readout for CMOS Pixel Using PWM
and Direct Mode Sensing Techniques" (Gómez Ramírez et al.), section II.

```
            vrst                 vdd
             |                    |
        +----------+        +-----------+  y   +--------------------+
 rst -->| pd_reset |        |    fvf    |----->|       mirror       |---> col
        +----------+        | M1, sinks |      | M2 M3 M4, sink     |    (column
             | pd           |  bias     |  x   +--------------------+     line)
 photo  ----+---------S1----+-----------+------+         ^ reg   | z
 diode      |                                            |       |
            +---S2--> inn  +-------+  out ---------------+       |
   vref ---------S3--> inp |  amp  |------> mode latch --> direct, edge --> logic
            z ---S2--> inn +-------+         (mode_switch)
            x ---S3--> inp
```

The channel is a SPICE subcircuit (spice/channel.spice) over five leaf blocks
drawn as xschem schematics (xschem/). The logic that counts T is synthesisable
SystemVerilog (rtl/), simulated inside ngspice through d_cosim and Icarus.

## Results

The core blocks (amp, fvf and mirror) are simulated from their extracted layouts
(capacitance only); pd_reset and mode_switch from their schematics, with estimated
loads on the routing between the leaves. ngspice 45 runs the kit's models as
installed. Limits are the specification's.

All figures below are from the `signoff run signoff/channel.toml` that `.ci/run`
(through `make test`) ran from a clean clone of revision 53e6c55. Its spec check
passed all 25 rows and its faults check caught all four planted faults, so the
run ended SIGNOFF PASS, and the `signoff run signoff/core.toml` after it ended
SIGNOFF PASS as well, with both of its planted faults caught. The revisions after
it change the documents only.

| figure | row | limit | worst | corner | source |
| --- | --- | --- | --- | --- | --- |
| PWM reading error, 20 pA to 30 nA | pwm_reading | at most 5 % | 1.48 % (0.82 % at best) | ff_hot | extracted core |
| direct reading error over its bound, 8 nA to 10 uA, column at 0.5 and 2.5 V | direct_reading | at most 1 | 0.106 | ff_hot, 2.5 V | extracted core |
| wrong mode flags | mode_flag | 0 | 0 | all | extracted core with logic |
| whole channel reading error over its bound | function_typical | at most 1 | 0.028 | tt | extracted core with logic |
| whole channel reading error over its bound | function | at most 1 | 0.123 | ss_cold | extracted core with logic |
| first frames after a 1 us supply ramp (1 nA and 1 uA), error over its bound | startup | at most 1 | 0.280 | ss_cold | extracted core |
| first frames whose edge is high before rst_pd falls | startup_edge (own) | 0 | 0 | all | extracted core |
| mirror gain error at 1 uA, sigma of 30 samples | mirror_mismatch | at most 2 % | 1.04 % | tt | extracted core |
| mirror loop phase margin, 30 nA and 10 uA, column at both ends | mirror_loop_pm | at least 55 deg | 67.6 deg | ff_hot, 30 nA, 0.5 V | extracted core |
| FVF loop phase margin, 8 nA and 10 uA | fvf_loop_pm | at least 45 deg | 67.0 deg | ff_hot, 10 uA | extracted core |
| analog supply power in the dark | dark_power | at most 30 uW | 13.3 uW | tt | extracted core |
| PWM reading error at 5 pA, 70 C (stretch) | pwm_dim | at most 10 % | 3.85 % | ff_hot | extracted core |
| count presented by a strobe before any edge | dark_frame (own) | 524287 | 524287 | tt | extracted core with logic |
| direct reading at 8, 20, 30 nA under mismatch, every sample, column at 0.5 and 2.5 V | direct_mismatch (own) | at most 1 | 0.664 | tt, 0.5 V, sample 28 | extracted core |
| the same at ff_hot, column at 2.5 V | direct_mismatch_hot (own) | at most 1 | 0.591 | ff_hot, 2.5 V, sample 24 | extracted core |
| PWM reading at 20 pA, 1 nA, 30 nA under mismatch, every sample | pwm_mismatch (own) | at most 5 % | 3.85 % | tt, sample 7 | extracted core |
| lowest pd after the edge, 8 nA to 10 uA | pd_undershoot (own) | at least -0.2 V | 0.101 V | ss_cold, 0.5 V | extracted core |
| direct reading at 8 nA at the end of a 2^19-count frame, column at 1.5 V | hold (own) | at most 1 | 0.654 | ff_hot, 1.5 V | extracted core, hold shielded |
| order of the sample's switches at az's fall and rise, smaller margin | sample_order (own) | at least 0 ns | 2.69 ns | ff_hot, az's fall | extracted core |
| model against transistors at the reading, both modes, column at 0.5 and 2.5 V, over the larger of 2 % of reading and 0.4 nA | model_agreement | at most 1 | 0.071 | ss_cold, direct 12 nA, 0.5 V | model and extracted core |
| the same at an early read, 1.9 to 2 us after the edge | model_early (own) | at most 1 | 0.766 | ff_hot, direct 12 nA, 2.5 V | model and extracted core |
| failed checks of the logic bench around the model | logic_bench | 0 | 0 of 219 | all three parameter sets | RTL with the model |
| logic outputs unknown after reset | logic_reset | 0 | 0 | | RTL in Icarus |
| worst setup slack, slow and fast corners, 5 % derate, 20 MHz | flow_setup | at least 0 ns | 38.1 ns | | routed logic |
| worst hold slack, slow and fast corners, 5 % derate | flow_hold | at least 0 ns | 0.112 ns | | routed logic |
| routing and antenna violations | flow_violations | 0 | 0 | | routed logic |

The comparator delay on the 30 nA ramp is 35.4 ns at tt, 34.3 ns at ss_cold and
36.9 ns at ff_hot (pwm bench, same run). In the same run the Miller switch driven
with the wrong polarity failed mirror_loop_pm (3 of its 12 loop runs found no
unity-gain crossing), and the counter that wraps instead of saturating failed
logic_bench (3 failed checks). The charge nor's late input left at 0.5 um
(slow_charge_release) failed sample_order at every corner, with rise margins of
-1.57 ns at tt, -1.35 ns at ss_cold and -2.69 ns at ff_hot. x and z swapped on the
mode switches in spice/channel.spice (wiring_slip) drove model_agreement to 25010 of
its bound at tt, 25008 at ss_cold and 25014 at ff_hot: the slipped channel reads
about 0 A for 10 uA with the column at 0.5 V, and at ff_hot gives no edge from 20 pA
to 50 nA at either column level, frames which are read as dark and fail by value. In
signoff/core.toml, the dropped substrate tie and the dropped hold shield each failed
`make rules` in the same `.ci/run`.

The channel bench watches vrst at the reset after each of its seven frames and
prints the largest kick (vrst_kick_mv) with the photocurrent of the frame before it
(vrst_kick_after_na). In the same run it gave 26.96 mV at tt (after the 33 nA frame,
0.001 mV above the 3.5 nA frames), 47.75 mV at ff_hot after the 3.5 nA frame, and
25.07 mV at ss_cold after the 10 uA frame.

The rows and items that stand open, with their reasons and best figures, are in
signoff/pending, which CI prints. The crossing corners are recorded in
doc/crossings.rst.

## Layout

The three core blocks are drawn by one Magic Tcl script each (layout/amp.tcl,
layout/fvf.tcl, layout/mirror.tcl) from the kit's device generators, and
`make layout` writes build/layout/CELL.mag and CELL.gds. In the amplifier the input
pair and the load pair each stand side by side between two shorted dummies, and the
first stage's output is routed apart from out and miller. In the FVF the bias diode
stack, the gate bias copy and the FVF sink are three identical rows of 10 um gates,
and the 100 um bias resistor lies along the bottom. Magic writes no EXTBlock for
rppd, so the FVF script adds it as a mask hint over the resistor.

In the mirror, M2 and M3 are drawn as eight 14 um fingers in two rows of one
diffusion each, crossed in common centroid (D A A B B D below, D B B A A D above,
A for M2, B for M3, D a shorted dummy), inside one n-well with its own guard ring.
The generator's w is the width of one finger, so each row is one device of
w = 14 um and nf = 6 against the schematic's w = 56 um and ng = 4. M4, MSP and MK
share that well. M4 is eight 10 um fingers beside the lower row, with z on the
outer and even strips and w on the odd ones. MSP stands next to M4 and above MSN,
so w reaches M4 and both switches on one metal3 bar. The fixed half (MBF..MBF5)
and the held half (MBH..MBH5) of the sink are two alike rows of five 10 um gates on
one diffusion each, with substrate ties between and beside them. MSW, MSD and MPC
are one diffusion of three gates
(w, sample, hold, sample_b, hold, charge, nbias), so the dummy and the pre-charge
switch share the sample switch's hold strip. On a 0.3 um finger of 0.45 um length
the generator's gate contact lies 0.17 um from the strips' metal1, under the 0.18 um
of M1.b, so the script contacts these three gates further out.

The hold node runs from the switches along the held half's gate bar and up to the
top plate of CH (18.5 um by 18.5 um), whose bottom plate is on vss. CH is placed in
the corner above the switches, and its right edge is in line with the nbias route, so
the sink rows and the pair's well set the cell's outline. A TopMetal2 plate on vss,
fed from the bottom plate through a TopMetal1 pad left of CH, covers CH and the
switches, so that neither lines of an array nor light reach hold, and metal fill is
blocked under it. Below it, vss metal3 covers the gate bar and the held half's gates,
vss metal2 runs beside the bar, a metal2 strip and a metal1 wall stand between w and
hold at the switches, a vss metal4 wall stands between w's riser and the hold via
stack, and vss metal5 surrounds the hold via island. The switch strips carry no via1,
and w's riser lands on MCS's drain strip 2 um below the bar. The bottom plate is
carried on over col and connect. The control lines leave the switches downwards,
away from hold. In the extracted netlist the wiring capacitance onto hold is 0.025 fF
from w (0.24 fF before the shield) and under 0.1 fF from each of col, connect,
connect_b, reg, sample, sample_b and charge (`signoff extract signoff/core.toml
mirror`).

![amplifier (left), FVF (middle) and mirror (right)](doc/core_layout.png)

| block | DRC errors | LVS | area | wiring capacitance |
| --- | --- | --- | --- | --- |
| amp | 0 | match | 2002.9 um2 | 71.8 fF |
| fvf | 0 | match | 3116.6 um2 | 174.2 fF |
| mirror | 0 | match | 3154.6 um2 | 193.3 fF |

Figures are from the `signoff run signoff/core.toml` that `.ci/run` ran from a clean
clone of revision 53e6c55. The configuration
signoff/core.toml (kind analog) holds the three core blocks and one own row on each
block alone, simulated on the extracted netlists. No limits file is locked for it,
so its corners repeat the channel's.

| row | figure | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| amp_delay | comparator delay on the 30 nA ramp | at most 40 ns | 37.3 ns | 35.8 ns | 39.2 ns |
| fvf_drop | vdd - x at 100 nA | 0.2 to 0.6 V | 0.231 V | 0.215 V | 0.255 V |
| mirror_gain | gain error of the column current at 1 uA into x | -2 to 2 % | -0.017 % | -0.017 % | -0.020 % |

The limit of amp_delay comes from the error budget. The mirror_gain bench
(benches/core_mirror.sp) wires the mirror with the amplifier and the FVF in direct
mode, without the mode switches, and drives the idle-current sample in the order the
mode switches give it. The operating point is found with sample high and the column
open, so hold starts at its held value. Sample falls and connect rises at 0.5 us.
The az phase starts at 1.5 us and lasts the channel's 360 clocks (benches/timing.spice).
Charge is high for its first 0.8 us with the column connected, then connect falls
and sample rises until the end of az, when sample falls and connect rises again. The
1 uA step into x follows 1 us later, and the column current is averaged from 10 to
14 us after the step. Charge and connect are driven at vdd level. Sample and sample_b
are driven at vsw, which the bench builds from the same PMOS stack and NMOS diodes as
the mode switches (1.65 V at tt, 1.75 V at ss_cold, 1.51 V at ff_hot). The dark
column current between connect and the step is -0.19 nA at tt, -0.18 nA at ss_cold
and -0.22 nA at ff_hot, against -0.17, -0.16 and -0.26 nA on the schematic. Before
the hold shield it was -0.31, -0.29 and -0.36 nA, most of the difference being w's
step at connect coupling through 0.24 fF onto the 0.5 pF hold node. The dark column
current figures come from single runs of the bench with `signoff sim
signoff/core.toml core_mirror --corner tt,ss_cold,ff_hot`, on the extracted netlist
and with --schematic. The row
figures in the table are those of the `signoff run signoff/core.toml` that `.ci/run`
ran from a clean clone (SIGNOFF PASS: drc, lvs, pex, the three rows and the
dropped-tie fault).

Two of the kit's rules are also measured by the project's own KLayout DRC scripts
(rules/), run by `make rules` on every drawn block: LU.b (every part of an N+ area
outside an nwell within 20 um of a substrate tie) and the space beside wide metal
(M1.e, M1.f, Mn.e, Mn.f, TM2.bR). A third script checks the project's own shield
rule: every MIM top plate and every diffusion on hold lies under TopMetal2 on vss,
with hold and vss traced from the layout's labels. Each prints the rule, the layer
and the place in um, and exits non-zero on a violation or an unreadable layout. The
planted fault tests/faults/dropped_substrate_tie.patch removes the FVF's middle
substrate tie, which leaves the ncas stack more than 20 um from any tie, and
tests/faults/dropped_hold_shield.patch removes the mirror's TopMetal2 plate. `make layout-png` redraws the
picture above.

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd | supply | analog supply, 3.0 to 3.6 V |
| vdig | supply | logic supply for the edge and rst level shifters, 1.08 to 1.32 V |
| vss | supply | ground |
| pd | inout | photodiode node (the photodiode and its 50 fF are outside the channel) |
| vrst | input | reset level, 2.7 V |
| vref | input | comparator reference, 1.5 V |
| ibias | input | bias current, 100 nA into the pin |
| col | output | column line, held between 0.5 and 2.5 V by the column ADC |
| rst | input | photodiode reset, vdig level, active high, from the logic's rst_pd |
| az | input | idle-current sample, vdig level, active high, from the logic's az |
| edge | output | comparator edge to the logic, vdig level |

The logic (channel_logic) has these ports:

| port | direction | description |
| --- | --- | --- |
| clk | input | 20 MHz clock |
| rst | input | frame reset, active high, in step with clk |
| frame | input | frame strobe, in step with clk |
| edge | input | comparator edge from the channel, asynchronous |
| threshold[18:0] | input | direct-mode threshold count (90 in the benches) |
| count[18:0] | output | clocks from the fall of rst_pd to the first rising synchronised edge |
| direct | output | count below threshold, so the column current is the reading |
| valid | output | outputs updated by the last strobe, cleared by rst_pd |
| az | output | idle-current sample to the channel, rst delayed by one clock |
| rst_pd | output | photodiode reset to the channel's rst, rising with az and falling K clocks after it (K = 4) |

## Operation

Each frame starts with a reset. While az is high the amplifier regulates the idle
mirror as in direct mode and the sampled sink takes M3's idle current: the hold
capacitor is first pre-charged from nbias with the column switch still closed, the
column switch then opens and the sink is diode-connected through its sample switch.
At az's fall the sample switch opens first, then the amplifier returns to the
comparator and the column switch closes. rst_pd holds pd at vrst for K = 4 clocks
more. When rst_pd falls, pd ramps down and the comparator edge sets the mode latch;
in direct mode the column carries Iph times the mirror's gain, and the sample's
residue is the only offset left.

| timing | value | set by |
| --- | --- | --- |
| rst width (N_az) | at least 360 clocks (18 us) | the sample settles within 0.05 nA (0.1 mV on the hold node) 11.70 to 12.56 us into the az phase after a 10 uA frame at tt, ss_cold and ff_hot with the column at 0.5, 1.5 and 2.5 V (sample bench, `signoff sim signoff/channel.toml sample --corner CORNER --at vcol=LEVEL` at revision b2b0a36), and within 16.3 us after an idle reset (ss_cold, column at 0.5 V; copies of the direct decks with a 40 us az, run by hand with ngspice) |
| first rst after power-up | at least 600 clocks (30 us) | the bias and the first sample settle 25.5 to 26.1 us after a 1 us supply ramp (same runs) |
| edge to strobe, direct reading | at least 10 us (200 clocks) | the column is within 0.1 nA of its final value 8.6 us after the edge at worst (settling bench, `make budget`, ff_hot) |
| latest frame strobe | at most 2^19 clocks (26.2 ms) after rst_pd falls | the hold row: the 8 nA reading at a strobe 2^19 clocks after rst_pd falls is within 0.127, 0.004 and 0.654 of its bound at tt, ss_cold and ff_hot with the column at 1.5 V (hold bench, signoff run of the clean-clone `.ci/run` of 53e6c55). The direct reading drifts over the frame with the idle current held on hold (error budget, hold droop; open item hold_droop_ff_hot), and no bench reads the column at a later strobe, so a later strobe is outside what the rows cover |
| threshold count | 90 | every channel frame outside 8 to 30 nA counts at least 43 clocks away from it (channel bench, every corner) |

az and rst_pd are defined from the first clock edge at which rst is sampled high,
and rst_pd falls K + 1 clocks after the last one, which also flushes the
synchroniser after power-up. An edge arriving te after the clock edge at which
rst_pd falls gives count = floor(te x fclk) + 2. At the strobe the logic presents
the count and the direct flag; a strobe before any edge presents 2^19 - 1 with
direct low, which reads as dark. In direct mode the column ADC samples col at the
strobe. The benches drive az and rst as the logic does (benches/timing.spice).

The readings use one gain and offset fit made at typical (fit/constants.tcl):

- PWM: I = (1/T - b_pwm) / a_pwm, with T = (count - 2 + 0.5) / fclk;
- direct: I = a_dir x Icol + b_dir.

A frame with no edge is read the same way in every bench and in the model: as a
count of 2^19 - 1 with direct low (2.69 pA), judged against the input's bound, and
kept out of the fit. The pwm, pwm_dim, direct and startup benches end a frame at 1.6
times its nominal ramp and the channel bench strobes a dim frame at 1.25 times, so
there the dark reading is a bound: a later edge would still read at least 20 % low.

## Use

The tools needed are ngspice 45, xschem, Magic, KLayout, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Tcl 8.6 with tcllib, the IHP
SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. The last line `signoff run` prints is its verdict, and only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything failing is on the pending list.

```
make channel    # the whole channel at tt: each input with its count or column current and its reading
make test       # the test command: builds, runs the fit and logic tests, then signoff run on each configuration
```

Other targets: `make fit` refits the four constants at typical from the pwm and
direct benches, `make lowend` runs the direct reading at 8, 20 and 30 nA over 30
mismatch samples, `make cputime` times each bench at typical, `make logic-bench` runs the
logic's self-checking bench around the model at each corner's parameters, `make budget` runs
the budget benches at tt, ss_cold and ff_hot with their mismatch samples and prints
every figure of the error budget with its corner and run, `make layout` and
`make rules` draw the core and run the project's own rule scripts on it, and
`make crossings` runs the crossing corners once, outside CI (doc/crossings.rst).
`make sweep` runs the transfer of both modes and the loop curves at tt, ss_cold and
ff_hot, also outside CI, and `make plots` draws the datasheet's plots from its
tables (doc/sweep.rst).
The tools also include Magic and KLayout for the layout.

## Bench CPU time at typical

CPU time of each bench's nominal runs at tt, as `make cputime` takes it
(`/usr/bin/time` around `signoff sim signoff/channel.toml BENCH --corner tt
--samples 0`, and around `signoff sim signoff/channel.toml BENCH` for the logic and
flow, which simulate no corner; signoff's own start included). The sixteen benches
ran one after another on revision 53e6c55 with its documents as they now stand, on an
otherwise idle machine of 8 cores. One ngspice thread a run. The channel and model
commands start their decks side by side (four and six ngspice runs), and signoff runs
the direct and loop benches' column levels side by side, so for them the wall time is
shorter than the CPU time.

| bench | runs at tt | CPU time | wall time |
| --- | --- | --- | --- |
| channel | 4 decks side by side (147.6, 176.8, 172.4 and 71.6 s), logic in d_cosim | 571.6 s | 196.2 s |
| model | 1 command: three block decks and three channel decks side by side, the model in Icarus | 269.6 s | 69.7 s |
| direct | 2 (column at 0.5 and 2.5 V, 6 frames each) | 111.2 s | 56.5 s |
| flow | 1 command, the stock flow on two threads, no corners | 81.3 s | 66.8 s |
| pwm_spread | 1 (no mismatch; the row runs 30 samples at 20 pA, 1 nA and 30 nA) | 72.8 s | 72.1 s |
| pwm | 1 (9 inputs, 20 pA to 30 nA) | 68.7 s | 68.0 s |
| lowend | 1 (the direct deck's own inputs, no mismatch; the rows run 30 samples at 8, 20 and 30 nA, at tt with the column at 0.5 and at 2.5 V and at ff_hot at 2.5 V) | 42.6 s | 42.0 s |
| startup | 1 | 38.7 s | 38.2 s |
| hold | 1 | 23.2 s | 22.9 s |
| sample_order | 1 (two az phases) | 20.9 s | 20.3 s |
| dark | 1 | 12.6 s | 11.9 s |
| logic | 1 command, three parameter sets in Icarus, no corners | 12.1 s | 11.4 s |
| loop | 4 (30 nA and 10 uA, column at both ends) | 11.4 s | 4.4 s |
| pwm_dim | 1 (5 pA, 70 C) | 10.7 s | 10.2 s |
| mirror | 1 (one sample; the row runs 30) | 10.3 s | 9.8 s |
| fvf | 2 (8 nA and 10 uA) | 8.3 s | 4.8 s |

The longest single ngspice run is a channel deck. Its second deck took 176.8 s of CPU
here at tt, and the four decks 195.3 s, 243.2 s, 238.8 s and 104.5 s at ss_cold on an
idle machine (``signoff sim signoff/channel.toml channel --corner ss_cold``), within
the 5 minute bound on one run. In the clean-clone `.ci/run` of 53e6c55, where the
decks shared the machine with the other benches, the slowest took 336.8 s of CPU
(ss_cold, second deck). The model's decks took 30.5 s (comparator path), 14.7 s
(direct path) and 44.1 s (settling) on the blocks, and 44.8 s (PWM), 65.6 s and
67.3 s (direct, column at 0.5 and 2.5 V) on the whole channel. The clean-clone
`.ci/run` of 53e6c55 took 1486.4 s (24.8 minutes) on 8 cores from start to end: the
spec check of signoff/channel.toml took 1136 s, its faults check 248 s (the wiring
slip reruns the model bench at every corner), and the checks of signoff/core.toml
50 s. The 360-clock az costs about 2.5 minutes of it: with the 260-clock az, the
clean-clone `.ci/run` of b2b0a36 took 1337.6 s.

## Documents

- doc/datasheet.rst: the datasheet, with every row at every corner, the model and the logic
- doc/error_budget.rst: the error budget of each reading with the simulated figures
- doc/design_review.rst: the review findings and the run that covers each
- doc/failures.rst: design failures met, with cause and fix
- doc/crossings.rst: the crossing corners and the direct path's saturation margins
- doc/sweep.rst: the transfer, reading error and loop curves over the whole range, with their plots
