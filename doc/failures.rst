Design failures
===============

Each failure met while building the first cut of the channel, with its cause and
its fix. The figures come from ``signoff sim`` runs of the benches named, on the
schematic netlists.

Inductor break at y gave a false FVF phase margin
-------------------------------------------------
The first fvf bench opened the loop at y with a 1 GH inductor and injected through
a 1 F capacitor on the mirror side. The ideal source then drove the gates of M2
and M3 (about 0.5 to 0.7 pF), so the dominant pole left the loop. The bench read
about 19 degrees at 10 uA and found no crossing at 8 nA. The fvf and loop benches
now use Middlebrook's double injection: one AC run with a series voltage source
at the break, a second with a current injected there, combined into the loop gain.
Closed-loop peaking of the FVF without Cf agreed with the double injection and
not with the inductor break.

Operating point of the open-loop benches
----------------------------------------
The fvf and loop benches need the mode latch set. Newton's method from ngspice's
default start either failed or settled on the latch's metastable point (q and qb
both near 1.4 V) at 30 nA. A nodeset on the latch then gave a false state at 8 nA
(x at 1.66 V, out at 0 V), with a loop margin of 96 degrees instead of 81. The
nodeset was removed and every node has a 300 GOhm shunt (``rshunt=3e11``), which
draws about 10 pA against the 108 nA the loops carry. At 1 TOhm the case of 30 nA
with the column at 2.5 V still failed.

Time step too small at the comparator edge
------------------------------------------
With Gear integration and a long maximum step, three transient runs stopped at
the comparator edge with 'timestep too small, trouble with node vrst':

* pwm at 20 pA, tt, with a maximum step of tstop/4000 (1.35 us). The step is now
  capped at 200 ns.
* direct at 20 nA with the column at 2.5 V, tt, with a 50 ns maximum step. The
  step is now 5 ns.
* pwm at 20 pA, ff_hot, with the 200 ns cap, and again at 20 pA (tt) and 100 pA
  (ff_hot) once ``abstol=1e-14`` was set. The 1 pF that decoupled vrst behind its
  1 kOhm source was removed from the benches, after which every pwm point ran at
  tt and ff_hot. The pwm benches keep ``abstol=1e-14``, which suits the
  femtoampere leakage they must resolve.
* direct at 20 nA in 8 of 60 mismatch samples, and pwm_dim at tt, with the same
  message. The vrst node had no capacitance of its own besides the switch's
  junction. The channel now carries a 20 fF wire load on vrst and on vref, as the
  lines to the pixel will, and the runs complete.
* sample_order at tt on the mode switch as it was before the sample interlock, at
  the end of the pre-charge in the az phase after a 10 uA frame. The bench now takes
  the sample bench's ``abstol=1e-14`` and ``chgtol=1e-17``, with which that run
  completes.

Impact ionisation in the FVF sink cascode
-----------------------------------------
With the FVF's Ibias sink made of the bottom device and one cascode, about 2.9 V
fell across the cascode at ff_hot. Its impact-ionisation current (0.54 nA) added
to the sink and moved the subtraction offset by 0.45 nA against the 0.3 nA share.
A second cascode (MTF, gate on the M1 gate bias) halves that voltage. The column
sink has no room for it at a column level of 0.5 V, and does not need it there.

Bias devices longer than the model's range
-------------------------------------------
The bias diode, the M1 gate-bias copy and both Ibias sinks were single
sg13_hv_nmos devices of 4 um by 50 um, and the ncas diode 1 um by 40 um, while the
kit states its model for lengths up to 10 um. Each is now a series stack of 10 um
devices with common gates (five and four). The fvf block bench moved x by 40 uV,
the column currents by about 1 pA and the FVF phase margins by less than 0.01
degree, so the earlier figures stand, now inside the model's range.

Pre-charge through the bias line slowed the sample
--------------------------------------------------
The first idle-current sample closed its sample switch at az's rise, with the hold
capacitor tied to nbias for a short pre-charge. The sink's drain w still sat at
the column level, so its charge (w sees M4's drain and the column switch) went
into nbias through the pre-charge switch and lifted the bias line by 0.05 to
0.07 V. The bias diode restores nbias with a time constant near 3 us, and the
hold node followed it: after a 10 uA frame the sample took 18 to 22 us to settle
within 0.1 mV at ss_cold, ff_hot and tt (prototype settling bench, vcol 1.5 V).
Closing the sample switch only after the pre-charge, with the column switch still
open, gave the same 20.7 us, because the amplifier had pulled its output low
against a floating w and z collapsed when w joined the hold node. The fix keeps
the column switch closed while the hold node is pre-charged, opens it at the end
of the pre-charge, and only then closes the sample switch. With the hold
capacitor halved to 0.5 pF (time constant about 1 us at 0.5 uS) the sample
settles in 9.6 to 11.5 us after a 10 uA frame at ss_cold and ff_hot, column at
0.5 and 2.5 V.

First sample after power-up from a dead bias line
-------------------------------------------------
With az high from power-up, the pre-charge pulse ran before the bias existed and
left the hold node near 0.14 V at ss_cold. The sink then slewed the hold
capacitor for more than 20 us. The ramp that ends the pre-charge is now a
current-starved node discharged from nbias, so the pre-charge lasts until the
bias is up, and the start-up kick brings the bias up in about 2 us. The hold node
then settles 19 to 27 us after power-up (prototype settling bench), so the first
reset after power-up is stated at 600 clocks (30 us).

Handover at 10 uA drove pd and x below ground
---------------------------------------------
At ss_cold the 10 uA handover pulled pd and x to -0.85 V, and x stayed negative
for several microseconds: the shunt gate y can only fall at the FVF sink's
100 nA into about 1.5 pF of gate. Two devices fix it. A clamp NMOS from vdd to
pd with its gate on ncas holds pd near ground while S1 closes, and is off by
many decades once pd is above 1 V. A slew boost pulls y down while x is more
than a threshold below vdd and is off at the regulated level. pd's lowest value
at the 10 uA handover is now 0.14 to 0.25 V at ss_cold and ff_hot (prototype
settling bench).

Sample switch charge with its gates at vdd
------------------------------------------
With the sample switch and its dummy driven between vss and vdd, the hold node
stepped by 0.41 mV at ss_cold, 0.53 mV at tt and 0.67 mV at ff_hot when the
switch opened (1 pF hold capacitor), 0.2 to 0.35 nA at the held half's 0.5 uS,
with a spread of 0.13 nA over the corners against its 0.15 nA share. The switch
and dummy drivers now run from vsw, two NMOS diode drops fed by a long PMOS, so
the high level follows the NMOS threshold and not vdd. The step is 0.23 to
0.29 mV with the 0.5 pF hold capacitor, about 0.01 nA of spread.

Bias detector and start-up kick against the operating point
-----------------------------------------------------------
A first answer to the slow bias at power-up was a detector (a long PMOS pull-up
against an NMOS on nbias) whose output inhibited the mode latch and switched a
2 uA kick into ibias while the bias was down. The kick pulled the bias up in about
2 us, but with the kick, the detector and the latch inhibit in place ngspice found
no operating point for the loop benches at ff_hot and for every deck that starts
in reset, whatever starting guesses were given; Newton failed at ibias, and
removing any one of several unrelated devices on the hold node made it converge
again. Gating the kick to the reset alone did not help. Both were removed. The
latch's set path now has a series NMOS on nbias, so an unbiased amplifier cannot
set it, and the first reset after power-up is stated at 600 clocks, which covers
the bias (100 nA into about 2 pF) and the first sample.

Operating points with the hold node floating
--------------------------------------------
Outside az the hold node has no dc path, and decks that found their operating
point with az low failed or started from an arbitrary hold voltage. Decks that
started with az high failed too, in the regulating loop through the
diode-connected sink. The benches now start with rst high and az low for one clock,
as the logic's register is unknown before its first clock, and hold the hold node
at 0.7 V for the operating point only (``.ic``); the first az pre-charges it from
nbias. In the clocked channel deck ngspice starts the logic's outputs at 0, so a
source in series holds rst high until the first clock edge. The loop benches keep
az high, so that the amplifier regulates whatever state Newton gives the mode
latch, set the mirror's switches to the reading state from bench levels, and tie
the hold node to nbias through its pre-charge switch. With az low there, the latch
settled at its metastable point at ss_cold (q and qb near 1.3 V) and the loop bench
found no crossing.

Phase margin above 180 degrees
------------------------------
The planted fault that drives the Miller switch with the wrong polarity was first
not caught: its loop crossed unity near 59 MHz with a continuous phase of +100
degrees, and the bench reported a margin of 280 degrees. The loop and fvf benches
now wrap the phase at the crossing into (-360, 0] before adding 180 degrees, so the
fault reads -80 degrees at tt and fails mirror_loop_pm.

Comparator delay under mismatch
-------------------------------
In one of 30 mismatch samples of the PWM reading the comparator's offset moved the
output's rise ahead of pd's crossing of vref, so the delay measure, taken from the
crossing, found nothing and voided the run. Both events are now taken from the
release, and the delay may be negative under mismatch.

Clocked channel deck over 5 minutes of CPU
------------------------------------------
With the az phase of 260 clocks before each frame, the extracted core and the new
mode switches, the seven-frame channel deck took 5 min 24 s of CPU at tt, against
the 5 minute bound on one run. Two decks did not suffice either: the first four
frames alone passed 5 minutes. The channel bench is now a command
(scripts/channel_frames.tcl) that runs the frames as three decks, each from its own
power-up, and prints the figures of their joined records. With the az of 360 clocks the first
of them (dark, 7.5 nA and 1 uA) took 5 min 10 s of CPU at ss_cold on an idle
machine, so the 1 uA frame now runs as a fourth deck.

M4 out of saturation at 3.0 V and 70 C
--------------------------------------
At 10 uA with the column at 2.5 V and a 3.0 V supply, the cascode M4 has its
drain-source voltage 20 to 25 mV below its saturation voltage at 70 C for every
process, and 37 to 42 mV above it at 0 C, against the 50 mV margin the direct path
is to keep (``make crossings``, margins bench on the schematic, Crossing corners).
x sits about 0.26 V below vdd there, and the column switch's drop and M4's
saturation voltage of about 0.2 V at 10 uA leave no room above a 2.5 V column. The
direct reading still met its row at ss_hot and at the three locked corners.

The fix shares the 0.45 V between vdd and the column node anew. M2 and M3 went to
56 um by 2.8 um (W/L 20 at about the same area, so their matching and the
capacitance on y stay), which lowers their saturation voltage by about 16 mV, and
M4 to 80 um in eight fingers, which lowers its own by about 25 mV. The FVF's gate
bias diodes MPB and MPC went from 10 um to 6 um length, which moves x up by about
45 mV, so the headroom gained at M2 passes to M4. Narrowing the follower M1 moved x
as well, but slowed the column's settling after a 10 uA edge from 1.5 to 4.5 us, and
a 120 um M4 lengthened the idle-current sample by 0.8 us, so neither was kept. The
three sink cascodes (MCS, MCF and the bias diode's MCD) went from 4 um by 1 um to
4 um by 0.5 um, which lifts the drain ends of the long sink stacks by about 20 mV.
The lowest margin at 3.0 V is now 56 mV (M2, ss, 0 C), 57 mV at M4 (ff, 70 C) and
57 mV at the FVF sink (ss, 70 C), on the schematic (``make crossings``,
Crossing corners). The FVF's drop at 100 nA is 0.215 V at ss_cold against its
0.2 V floor (core_fvf bench, schematic).

The fix had a cost in PWM mode: the amplifier's output drove M4's gate, and the
fourfold gate slowed the comparator on the 30 nA ramp from 36.7, 35.5 and 38.3 ns
to 40.0, 38.5 and 42.1 ns at tt, ss_cold and ff_hot (comparator bench,
``make budget``, extracted core), past the error budget's 40 ns at ff_hot. On the
schematic, run by hand, M4 at 20 um against 80 um gives 30.4 against 34.9 ns at tt
and 33.2 against 38.1 ns at ff_hot.

Three changes of the amplifier were tried first on the schematic, each with the
channel's comparator bench at tt and ff_hot and the loop and offset benches
beside it (``signoff sim --schematic`` on copies of the netlists, run by hand),
against 34.9 and 38.1 ns, 71.2 deg and a trip offset of 0.002 mV as drawn:

- the second stage (M6 and M7) 4/3, 1.5 and 2 times wider: slower, 37.4 to
  42.5 ns at tt, since M6's gate loads the first stage's output;
- the second stage 0.75, 0.6 and 0.5 times as wide: 36.3, 35.4 and 35.0 ns at
  ff_hot, but the mirror loop's phase margin falls to 62.7, 53.6 and 43.9 deg
  (at least 55), and the extracted core sits about 3 deg lower still;
- the tail current 1.5 times (M5 8.1 um): 28.9 ns at tt, but the trip point
  moves 0.8 mV, and at ff_hot the 20 pA ramp sets the latch before pd reaches
  vref, so the bench finds no crossing.

None was kept. The fix takes M4's gate off the comparator's output instead: the
mode switch passes out to M4's gate through a transmission gate (T1, T2) that is
closed only while reg is high (az or direct mode), and a minimum NMOS (T3) holds
the gate at vss otherwise, which keeps M4 on in PWM mode as the low comparator
output did before the edge. The pass gate sits inside the mirror loop, whose
margin hardly moves with it. On the schematic the comparator delay is
28.3, 26.5 and 30.8 ns at tt, ss_cold and ff_hot, the mirror loop's worst margin
70.9 deg against 71.2, the FVF's unchanged, and the sample settles in 10.9 to
11.3 us (``signoff sim --schematic`` on copies of the netlists). On the extracted
core it is 35.2, 34.1 and 36.6 ns (comparator bench), and the loop margins 67.6
and 67.0 deg at worst (``signoff sim signoff/channel.toml comparator loop fvf
--corner tt,ss_cold,ff_hot``).

Leakage into pd at ff_hot over its share
----------------------------------------
The first cut leaked 0.73 pA into pd at ff_hot with pd at 1.5 V, against the error
budget's 0.1 pA share. Three changes were made: S1 became a series pair of PMOS
devices whose middle is held at vrst in PWM mode, the well of the PMOS devices on
pd and inn is switched to vrst in PWM mode so that their junctions see less
reverse bias, and the off gates of S1 and S2 are driven to vrst plus one
source-gate drop instead of vdd. Together they brought the leakage to 0.198 pA at
1.5 V, -0.025 pA at 2.7 V and 0.063 pA over the ramp (leakage bench, ff_hot,
extracted core). What remains is junction leakage of minimum devices: S1's pd-side
PMOS, whose width is set by its drop at 10 uA, the reset switch and S2's pd side.

A fourth change was tried on a copy of the channel: the reset switch's inverter
fed from a bench source at vrst + 0.55 V and at vrst + 0.3 V instead of vdd, which
lowers the gate-drain field of the off switch. The leakage at 1.5 V fell to 0.163
and 0.164 pA, and with the rail at vrst itself the switch conducted (5.5 pA). It
was not adopted, because the on-chip off level is a weak node that also holds S1's
off gate, and the inverter's switching charge at each release would pull it down.
The item stays in the pending list with its figure.

Hold drift at ff_hot from the extracted dummy
---------------------------------------------
The hold bench read a drift of 0.70 nA over a 2^19-count frame at ff_hot on the
extracted core with the column at 1.5 V, against the error budget's 0.05 nA share for hold droop. The
cause is in the extraction, not the circuit. The dummy MSD has its source and drain
both on hold, and signoff's extraction gives such a device's second terminal the
whole remaining area of its node, so the dummy carries a source junction of
12.1 um2 with a 107 um perimeter against 0.057 um2 drawn, and at 70 C that junction
discharges the hold capacitor. The same hold decks with that one line set to the
drawn area, run by hand with ngspice, drift -0.004 nA at ff_hot, -0.001 nA at tt and
-0.029 nA at ss_cold. The dummy stays as drawn, because the charge it cancels needs
both its ends on hold. The row hold is met on the extracted netlist as it is, and
the item is in the pending list as a tool item.

FVF loop bench without an operating point at ss_cold
----------------------------------------------------

After M2 and M3 went to 56 um by 2.8 um, the fvf bench's 8 nA run at ss_cold found
no operating point: gmin stepping, source stepping and ngspice's transient fallback
all failed, so the row fvf_loop_pm had no value there and CI failed. The bench
started newton with y at vdd - 0.45 V, while the shunt's gate sits at vdd - 0.65 V
at ss_cold (vdd - 0.55 V at tt and vdd - 0.43 V at ff_hot). The starting guess of y
in the fvf and loop benches now follows the supply, as the bias line's guess does,
and every run of both benches converges by gmin stepping without the transient
fallback (``signoff sim signoff/channel.toml fvf loop --corner ss_cold,tt,ff_hot``).

Model's comparator path without the mirror
------------------------------------------
The first model_front bench held x with the FVF and a copy of M2 alone, and hung z
on x through 10 kOhm. Without M3 and M4 the amplifier had no loop to regulate in az,
so its output sat at a rail when az fell. The bench then read pd's start level 52 mV
above vrst (14.7 mV with the loop in place) and 0.29 pA flowing into pd 8 us after
the release (6 fA with the loop). The charge over the swing came out at 76.3 fC
against the channel's 74.0 fC, and the model read every PWM point 3 to 4.5 % low
(model_agreement 1.46 at tt, `signoff sim signoff/channel.toml model --corner tt`).
The mirror and the column line now stand in the bench as the channel has them, so
that the amplifier regulates in az and leaves the comparator's first stage where the
channel leaves it. The worst PWM point then agrees within 0.04 of the bound at the
three corners.

Wiring slip without an edge at ff_hot
-------------------------------------
The planted wiring slip swaps x and z on the mode switches in spice/channel.spice.
At tt and ss_cold the column current of the slipped channel comes out negative and
model_agreement reads 243 and 259 of its bound. At ff_hot the slipped channel's
comparator never fires on the 20 pA ramp, and the pwm run stopped the model bench
with an error, so signoff counted the row as giving no value, which is no caught
fault (clean-clone ``.ci/run`` of 9f3fe81). The cause was in the benches, which took
a frame without an edge for a failed run. A frame without an edge is now a dark
record, read as the logic presents it (2^19 - 1 counts, direct low), in every deck
and in the model's testbench. At ff_hot the slipped channel then gives no edge from 20 pA to
50 nA, reads those frames as dark, and model_agreement reads 1249 of its bound there,
243 at tt and 259 at ss_cold (faults check of the clean-clone ``.ci/run`` of
64b9604).

Model's column early in the handover's tail
-------------------------------------------
At the edge the handover drives the column with 20 to 30 uA for about 1.1 us at tt
and ff_hot (0.2 to 1 us at ss_cold) until x has recovered, and then the column
approaches its final value with a fast tail (0.15 to 0.18 us at 12 nA) and a slow one
(about 2.1 us at every input). The model's single column time constant, timed from a
block bench's own 100 ns input step, settled within 0.1 nA in under 1 us, so an early
read 1.9 to 2 us after the edge could not agree. Three attempts, each run with
``signoff sim signoff/channel.toml model --corner tt,ss_cold,ff_hot`` on the
extracted core:

1. A pulse and two exponential tails, each measured on the channel wired from its
   leaves at 8 nA and 3 uA and interpolated in log(iph). At 3 uA the fast tail does
   not fall steadily, so it was left out with a placeholder time constant of 0.1 us,
   which the interpolation pulled the 12 nA tail toward. model_early read 0.48 at tt,
   0.55 at ss_cold and 1.055 at ff_hot (12 nA, column at 0.5 V).
2. The bright input took the dim input's fast time constant. The 12 nA point then
   agreed (0.11), but the fast tail at 25 and 50 nA came out far too large, because
   its size falls much faster with iph than log(iph) interpolation gives: 1.58 at
   ff_hot (50 nA).
3. Runs of the whole channel by hand (ngspice on the extracted core, outside
   signoff) at 12, 25, 50 and 100 nA showed that the fast tail's time constant
   goes as 1 / (Ibias + iph), the current at the mirror's input (its product with
   Ibias + iph stayed within 10 % at ff_hot and at tt), and that its size hardly
   moves with iph about 0.25 us after the pulse. The fast tail is now measured at
   8 nA alone, 0.3 and 0.6 us after the pulse, and scaled that way; the slow tail's
   size is a power of iph through its 8 nA and 3 uA values. model_early read 0.55 at
   tt, 0.68 at ss_cold and 0.52 at ff_hot, and model_agreement 0.24, 0.63 and 0.29.

The direct decks of the model bench step at 10 ns, because at 50 ns the early read at
12 nA moved by 0.15 nA (0.38 of the bound) while the reading at the strobe moved by
0.4 pA.

Sample switch closing while the pre-charge switch was on
--------------------------------------------------------
Before the sample interlock, sample rose while charge was still above the hold
level, so w was joined to nbias through hold. In the sample_order bench (extracted
core) the overlap was 2.4 to 3.1 ns at the az phase after a 10 uA frame and 7.9 ns (ss_cold), 13.5 ns
(tt) and 53.1 ns (ff_hot) at the first az phase after a supply ramp, where late
rises slowly with the bias. The first cut of the fix added charge to the sample gate
as a plain third input, with its three series PMOS at 3 um. A DC sweep of that gate,
run by hand with ngspice, puts its switching point at a charge of 1.5 to 1.9 V over
the three corners, well above the hold level (0.65 to 0.80 V) below which the
pre-charge switch has no channel. In the bench, then started from the operating
point instead of a supply ramp, sample passed the hold level only 0.50 ns (ss_cold),
0.71 ns (tt) and 1.68 ns (ff_hot) after charge did, so the order still rested on
the two inverters after the gate. A weak charge input (its PMOS G3A 0.3 um by
10 um, its NMOS G2C 1 um), which switched the gate only once charge was below 0.60 to
0.73 V, gave a margin of at least 15.1 ns, but cost the operating point in mismatch
runs, as the note after next describes, and was not kept. The sample gate is again
the two-input nor of az and connect; the order at az's rise is now made by charge
itself falling fast, as that note says. The release at az's fall first used the
same kind of ratio, an NMOS on sample (K1) against a weak PMOS into an inverter
pair, which that note also replaced.

Column dependence left after the w shield
-----------------------------------------
The first drawing had 0.243 fF of wiring capacitance from w to hold, and the 8 nA
reading fell by 0.445 nA from a 0.5 V to a 2.5 V column at tt (direct bench). The
switch strips carried the generator's via1 and a metal2 rail each, which put w's
metal2 0.63 um from hold's. Without them w's capacitance was 0.169 fF, and a metal5
ring around the hold via island with a longer metal4 wall brought it only to
0.146 fF (``signoff extract signoff/core.toml mirror`` after each change). Copies of
the GDS with w cut into pieces showed where the rest came from. Magic's extraction
couples a line to the held half's five 10 um gates and their bar, all of them hold,
across several um wherever no plane between them carries a shield, and it couples a
line that lies under CH's bottom plate but outside the MIM to the top plate (a test
layout with a plain TopMetal1 plate in place of the MIM showed none). The further
steps were vss metal3 over the held half's gates (0.090 fF), w's riser landing on
MCS's drain strip 2 um below the bar (0.079 fF), a vss metal2 strip under the bar
with a metal1 wall between the w and hold strips (0.043 fF), vss metal2 beside the
bar on its other side (0.026 fF), and the TopMetal2 plate (0.025 fF).

With 0.025 fF the reading still falls by 0.191 nA at tt, 0.217 nA at ss_cold and
0.209 nA at ff_hot (``signoff sim signoff/channel.toml direct --corner CORNER --at
vcol=0.5`` and ``--at vcol=2.5``), against an aim of 0.1 nA. Copies of the tt deck at
8 and 20 nA, run by hand with ngspice, place the rest. Without w's 0.025 fF the fall
is 0.162 nA. With the sink cascode MCS also made 16 um by 2 um instead of 4 um by
0.5 um, so that sink_mid follows the column by 2 mV per volt instead of 15, the fall
is 0.107 nA, and hold still sits 0.12 mV higher at the read with the column at 2.5 V
(0.20 mV as drawn). So about 0.05 nA follows sink_mid, and the remaining 0.1 nA
lies in the devices, most likely in the sample switch's own capacitance between w
and hold, which no wiring shield reaches. A stiffer sink cascode was tried
afterwards, as the next section describes, and not kept.

Stiffer sink cascode
--------------------
MCS was made 16 um by 2 um in four fingers of 4 um. That keeps the W/L of the FVF's
sink cascode, so sink_mid stays near its old level, with four times the length for
the output resistance. It was drawn in its own row below the sink's bottom substrate
tie, with its last strip under sink_mid's strip, and w ran up the old cascode slot
to the sample switch. The extracted capacitance from w to hold stayed at 0.025 fF,
and the mirror's area grew from 3154.6 to 3515.4 um2 (``signoff run
signoff/core.toml``, which passed with LVS matching).

The fall of the 8 nA reading from a 0.5 V to a 2.5 V column (column_shift_na of
``signoff sim signoff/channel.toml direct --corner CORNER --at vcol=0.5`` and
``--at vcol=2.5``) went down by about a quarter.

.. list-table::
   :header-rows: 1

   * - corner
     - fall before
     - fall after
     - error over its bound after, 0.5 / 2.5 V
     - lowest pd after, 0.5 / 2.5 V
   * - tt
     - 0.191 nA
     - 0.140 nA
     - 0.216 / 0.076
     - 0.117 / 0.136 V
   * - ss_cold
     - 0.218 nA
     - 0.159 nA
     - 0.368 / 0.209
     - 0.102 / 0.121 V
   * - ff_hot
     - 0.209 nA
     - 0.165 nA
     - 0.042 / 0.133
     - 0.130 / 0.150 V

The aim of 0.1 nA is missed by 0.040 nA at tt, 0.059 nA at ss_cold and 0.065 nA at
ff_hot. Copies of the tt deck at 8 nA alone, run directly with ngspice, show why a
longer cascode cannot close the gap. As drawn, sink_mid moves by 2.0 mV per volt of
column and hold sits 0.18 mV higher at the read with the column at 2.5 V. With w's
0.025 fF to hold removed the fall is 0.111 nA, and with MCS at 32 um by 4 um
(sink_mid 0.8 mV per volt) it is 0.134 nA. About 0.11 nA thus lies in the devices
between w and hold, which the cascode does not reach.

The hold bench (``signoff sim signoff/channel.toml hold --corner CORNER``) reads
0.246 at tt, 0.301 at ss_cold and 0.625 at ff_hot (0.237, 0.295 and 0.611 before).
The mirror bench at tt gives a gain error sigma of 0.71 % (1.04 % before). In the
sample bench at tt, hold comes within 0.1 mV of its final value 25.72 us after
power-up and 11.74 us into the az phase after a 10 uA frame (25.78 us and 11.60 us
before), and it steps by 0.270 mV when the switch opens (0.280 mV before).

In the margins bench (``signoff sim signoff/crossings/channel.toml margins
--schematic`` at the six corners at 3.0 V) the fixed and held halves keep at least
82.2 mV and 76.4 mV (ff, 0 C), against 76.3 mV and 71.4 mV (ss, 70 C) before, and
MCS at least 2110 mV. No other device's margin moved.

The change was not kept, because the direct_mismatch row was then no longer
measured. The lowend bench under mismatch at tt (``signoff sim signoff/channel.toml
lowend --corner tt --samples 30 --at lowend=1 --at vcol=0.5,2.5``) gives at most 0.601
in 58 of its 60 runs, but in two (sample 22 at 0.5 V and sample 16 at 2.5 V) ngspice
finds no operating point for the 20 nA frame after gmin and source stepping. The
same draws converge at the other column level. On the previous drawing the bench
converged in every run tried (samples 1 to 22 at 0.5 V, 1 to 16 at 2.5 V).

Operating point lost after the sample interlock
-----------------------------------------------
The first interlock at az's fall read sample with an NMOS (K1) against a 0.3 um by
10 um PMOS pulled up from sample_n, into an inverter pair whose output gated the
ramp's pull-up D2B, and charge's weak PMOS sat in the middle of the sample gate's
series stack. In the clean-clone ``.ci/run`` of e6a53f5 the channel bench's first
deck at ss_cold, and the model bench's pwm and direct decks under the planted wiring
slip at tt and ss_cold, found no operating point (gmin and source stepping failed,
then the transient operating point stopped with 'timestep too small, trouble with
node vrst'). Those decks, run by hand with ngspice, converged with the mode switch as
it was before the interlock, with either mirror drawing, and with the interlock whose
D2B was gated by sample_n again, but not with the ratioed pair. Moving charge's weak
PMOS to vdd alone, so that only one node of the stack floats in PWM mode as before,
was not enough under the slip.

K1 (4 um) now pulls the ramp node slow down directly while sample is high, D2B is
gated by sample_n as before and made weak (0.3 um by 2 um), and the pair is gone.
With D2B at 0.3 um by 10 um the fall margin was 11 to 14 ns at tt and ss_cold, but
at ff_hot the ramp node could not rise in the one clock of az low after the supply
ramp, and the first pre-charge never came; with K1 at 2 um and D2B at 1 um the
pull-up won while sample fell and the margin was 0.5 to 0.8 ns.

That left charge's weak input in the sample gate. With it, the clean-clone
``.ci/run`` of 0efe582 was stopped after many runs of the mismatch benches found no
operating point (mirror, pwm_spread and lowend at tt, sample 5 among them), and the
direct bench at ss_cold with the column at 0.5 V failed the same way. Each of these
decks, run by hand with ngspice, converged once the sample gate had no charge input.
A gate input that only switches below the hold level needs a device ratio, and no
ratio tried kept both the operating point and the order (sample_order bench, rise
margin at ff_hot):

1. G3A at 2 um in place of 10 um: -2.2 ns.
2. G2C at 6 um with G3A 0.5 um by 2 um: -1.67 ns.
3. G2C at 8 um with G3A 0.4 um by 4 um: -1.43 ns.

The charge input is gone, and the order at az's rise now comes from charge falling
fast: the charge nor's late input G8 is 2 um instead of 0.5 um, so charge is below
the hold level before sample_n has fallen through the gate, even on the slow late
that follows a supply ramp. At 1 um the rise margin was -1.34 ns at ff_hot. This is
not the fix the design review asked for (charge as a third input of the sample gate);
it holds the same order by timing, and the sample_order row checks it at every corner.
With this mode switch the decks above converge, and the sample_order bench
(``signoff sim signoff/channel.toml sample_order --corner CORNER``) gives a fall
margin of 3.00 ns at tt, 3.65 ns at ss_cold and 2.69 ns at ff_hot, and a rise margin
of 8.73, 7.83 and 10.99 ns. The planted fault slow_charge_release puts G8 back to
0.5 um, and sample_order then reads -1.57, -1.35 and -2.69 ns.

Sample not settled at a column end
----------------------------------
With an az of 260 clocks (13 us) the 8 nA reading fell by 0.188 nA at tt, 0.211 nA at
ss_cold and 0.206 nA at ff_hot from a 0.5 V to a 2.5 V column (clean-clone
``.ci/run`` of b2b0a36). Copies of the direct decks, run by hand with ngspice with
probes in the extracted mirror, showed where a quarter to a third of it came from. When the sample
switch closes, w still holds the column's level, and its charge moves hold by about
-45 mV with the column at 0.5 V and +45 mV at 2.5 V (tt). From below, the held half
starts with less current, so hold recovers slowly. In the decks, whose az starts
from an idle reset, hold came within 0.1 mV of its final value only 13.8 us into az
at tt and 16.3 us at ss_cold with the column at 0.5 V, and 16.0 us at ff_hot with
the column at 2.5 V. The sample bench, which starts az after a 10 uA frame with the
column at 1.5 V, had given 11.7 to 12.0 us, and so the 260 clocks.

With a 40 us az both column levels reach the same hold level, and the fall is
0.135, 0.145 and 0.168 nA. The az of 360 clocks (18 us) comes within 0.003 nA of
that. The rest follows w after the column switch closes: hold then moves 0.09 mV
further with the column at 2.5 V, about what w's 0.025 fF gives, and sink_mid moves
by 30 mV, which the fixed and held halves' output conductance turns into current.
In the clean-clone ``.ci/run`` of 53e6c55, with the 360-clock az, the fall is 0.138 nA
at tt, 0.148 nA at ss_cold and 0.170 nA at ff_hot, the worst direct reading 0.106 of
its bound (0.296 before) and model_agreement 0.071 (0.640 before), and the whole CI
took 1486.4 s against 1337.6 s.

Two other fixes were run by hand on the same decks at tt and not kept:

1. The sample switch split in two, with their middle node clamped to nbias while the
   switch is off, so that w no longer faces hold through the switch's own
   capacitance. The fall was 0.189 nA, no change, so the earlier guess that most of
   the rest lay in the sample switch's capacitance was wrong.
2. The column switch opened at az's rise and w pre-charged with hold, with the
   sample switch closed during the pre-charge. The PMOS column switch's turn-off
   kicked w to 3.2 V, its charge reached nbias through the pre-charge switch and
   shortened the pre-charge, and the fall was 0.70 nA.
