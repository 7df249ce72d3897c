Wide-dynamic-range pixel channel
================================

The channel reads one photodiode from 20 pA to 10 uA (about 114 dB) as a single
transfer, in IHP SG13G2 on the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos). Dim light
is read by pulse-width modulation: the photocurrent discharges the photodiode node
pd from vrst (2.7 V) and the logic counts the 20 MHz clocks until pd crosses vref
(1.5 V). When the comparator fires, a mode latch moves the channel into direct
mode, in which a PMOS flipped-voltage follower (FVF) takes the photocurrent and a
regulated mirror copies it into the column line. One two-stage Miller amplifier is
the comparator in the first phase and the mirror's regulating amplifier in the
second. Before each frame the idle current of the mirror is sampled and held (az),
and it is subtracted from the column for the rest of the frame, so that the offsets
of the direct path cancel without a trim. Both readings are valid from 8 to 30 nA,
so the handover leaves no gap. The technique follows "Wide Dynamic Range Readout for
CMOS Pixel Using PWM and Direct Mode Sensing Techniques" (Gómez Ramírez et al.),
section II.

The IP consists of the analog channel (spice/channel.spice over five xschem leaf
cells), the logic (rtl/channel_logic.sv) and a real-number model of the channel for
chip simulations (model/channel_model.sv).

Block diagram
-------------

::

              vrst                 vdd
               |                    |
          +----------+        +-----------+  y   +--------------------+
   rst -->| pd_reset |        |    fvf    |----->|       mirror       |---> col
          +----------+        | M1, sinks |      | M2 M3 M4, sink     |
               | pd           |  bias     |  x   +--------------------+
   photo  ----+---------S1----+-----------+------+         ^ reg   | z
   diode      |                                            |       |
              +---S2--> inn  +-------+  out ---------------+       |
     vref ---------S3--> inp |  amp  |------> mode latch --> direct, edge --> logic
              z ---S2--> inn +-------+         (mode_switch)
              x ---S3--> inp

.. list-table::
   :header-rows: 1

   * - block
     - contents
   * - pd_reset
     - reset PMOS from vrst to pd and its gate driver
   * - amp
     - NMOS input pair, PMOS second stage, switched Miller capacitor
   * - fvf
     - follower M1, its cascoded bias sink, Cf, the gate bias of M1 and the bias diode
   * - mirror
     - shunt M2 and copy M3 in common centroid, cascode M4, the sampled subtraction
       sink with its hold capacitor, column switch S4
   * - mode_switch
     - mode latch, S1, S2 and S3, the Miller and az switch drivers, the pass gate from
       the amplifier to M4's gate, the level shifters
   * - channel_logic
     - edge synchroniser, saturating 19-bit counter, threshold compare, output
       registers, az and rst_pd

Pins
----

.. list-table:: Analog channel (subcircuit channel)
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd
     - supply
     - analog supply
   * - vdig
     - supply
     - logic supply of the level shifters
   * - vss
     - supply
     - ground
   * - pd
     - inout
     - photodiode node; the photodiode and its 50 fF are outside the channel
   * - vrst
     - input
     - reset level
   * - vref
     - input
     - comparator reference
   * - ibias
     - input
     - bias current into the pin
   * - col
     - output
     - column current, into the column ADC's input
   * - rst
     - input
     - photodiode reset (the logic's rst_pd), vdig level, active high
   * - az
     - input
     - idle-current sample (the logic's az), vdig level, active high
   * - edge
     - output
     - comparator edge, vdig level

.. list-table:: Logic (module channel_logic)
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - input
     - 20 MHz clock
   * - rst
     - input
     - frame reset, active high, synchronous to clk
   * - frame
     - input
     - frame strobe, synchronous to clk
   * - edge
     - input
     - comparator edge from the channel, asynchronous
   * - threshold[18:0]
     - input
     - direct-mode threshold count
   * - count[18:0]
     - output
     - clocks from the fall of rst_pd to the first synchronised rising edge
   * - direct
     - output
     - count below threshold, the column current is the reading
   * - valid
     - output
     - outputs updated by a strobe since rst_pd
   * - az
     - output
     - idle-current sample, rst delayed by one clock
   * - rst_pd
     - output
     - photodiode reset, rises with az and falls K = 4 clocks after it

The port edge is an escaped identifier in SystemVerilog (``\edge``), because edge is
a keyword.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
   * - vdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - vdig
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - 0 C
     - 27 C
     - 70 C
   * - vrst
     -
     - 2.7 V
     -
   * - vref
     -
     - 1.5 V
     -
   * - ibias
     -
     - 100 nA
     -
   * - photodiode capacitance
     -
     - 50 fF
     -
   * - column line capacitance
     -
     - 2 pF
     -
   * - column voltage
     - 0.5 V
     -
     - 2.5 V
   * - clock
     -
     - 20 MHz
     -
   * - photocurrent
     - 20 pA
     -
     - 10 uA

The corners are tt (3.3 V, 27 C, typical passives), ss_cold (3.0 V, 0 C, wcs) and
ff_hot (3.6 V, 70 C, bcs).

Timing
------

A frame starts with rst held for at least the minimum width. The logic raises az
for the whole of rst and keeps rst_pd high for K = 4 clocks after it. When rst_pd
falls, pd ramps down and the count runs until the comparator edge. At the frame
strobe the logic presents the count and the direct flag, and in direct mode the
column ADC samples col.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - source
   * - minimum rst width
     - 360 clocks (18 us)
     - the sample must come within 0.05 nA (0.1 mV on hold) of its final value.
       After a 10 uA frame it takes 11.70 to 12.03 us with the column at 1.5 V
       and at most 12.56 us (ff_hot) at 0.5 or 2.5 V (sample bench,
       ``signoff sim signoff/channel.toml sample --corner CORNER --at
       vcol=LEVEL``, revision b2b0a36, extracted core). From an idle reset it
       takes up to 16.3 us (ss_cold, column at 0.5 V; copies of the direct
       decks with a 40 us az, run by hand with ngspice, see the design failures)
   * - first rst after power-up
     - 600 clocks (30 us)
     - the bias and the first sample settle 25.8 us (tt), 26.1 us (ss_cold) and
       25.5 us (ff_hot) after a 1 us supply ramp (same runs)
   * - az
     - the whole of rst
     - set by the logic
   * - edge to strobe, direct reading
     - 10 us (200 clocks)
     - the column is within 0.1 nA of its final value 8.6 us after the edge at worst
       (settling bench, ``make budget``, ff_hot)
   * - latest frame strobe
     - at most 2^19 clocks (26.2 ms) after rst_pd falls
     - the hold row: the 8 nA reading at a strobe 2^19 clocks after rst_pd falls
       is within 0.127, 0.004 and 0.654 of its bound at tt, ss_cold and ff_hot
       with the column at 1.5 V (hold bench, signoff run of the clean-clone
       ``.ci/run`` of 53e6c55). The direct reading drifts over the frame with the
       idle current held on hold (error budget, hold droop; open item
       hold_droop_ff_hot), and no bench reads the column at a later strobe, so
       a later strobe is outside what the rows cover
   * - threshold
     - 90 counts
     - every channel frame outside 8 to 30 nA counts at least 43 clocks away from it
       (channel bench, every corner)
   * - count latency
     - floor(te x fclk) + 2
     - te is the edge's time after the clock edge at which rst_pd falls
   * - strobe before any edge
     - count 2^19 - 1, direct low
     - logic bench

While az is high the amplifier regulates the idle mirror as in direct mode, and the
sampled sink takes M3's idle current on its hold capacitor. At az's rise the hold
capacitor is pre-charged from nbias for about 0.8 us with the column switch still
closed, then the column switch opens and the sample switch closes. The pre-charge
ends when the delayed az (late) rises, and the gate that ends it is sized so that
charge falls below the hold level before the sample gate, which closes the sample
switch once the column switch has opened, has switched; this order rests on timing, not
on an interlock (the design review asked for charge as an input of the sample gate,
which cost the operating point in mismatch runs: see the design failures, operating
point lost after the sample interlock). At az's fall the sample switch opens first. The delayed
release that ends the regulation and closes the column switch starts from a ramp
node that an NMOS on the sample line itself holds down against a weak pull-up, so it
cannot start while sample is high.

.. list-table:: Sample ordering, worst of two az phases (sample_order bench in the signoff run of the clean-clone ``.ci/run`` of 53e6c55)
   :header-rows: 1

   * - margin
     - tt
     - ss_cold
     - ff_hot
   * - az's fall: sample switch off to the end of regulation
     - 3.00 ns
     - 3.65 ns
     - 2.69 ns
   * - az's rise: pre-charge switch off to sample switch on
     - 8.73 ns
     - 7.83 ns
     - 10.99 ns

A switch on the hold node counts as on while its gate is above the hold node's
voltage, and the regulation as ended at the first 10 % move of late, reg_b or reg.
One az phase is the first reset after a 1 us supply ramp and the other follows a
10 uA frame (sample_order bench, extracted core). The rise margin is the time from
charge's fall through the hold level to sample's rise through it, which the width of
the charge gate's late input sets (design failures, operating point lost after the
sample interlock).

Transfer and fit
----------------

The PWM reading is I = (1/T - b_pwm) / a_pwm, with T = (count - 2 + 0.5) / fclk, and
the direct reading is I = a_dir x Icol + b_dir. The four constants are one gain and
offset fit at tt, made by ``make fit`` (scripts/fit.tcl) from the pwm and direct
benches, and held at every corner.

.. list-table::
   :header-rows: 1

   * - constant
     - value
   * - a_pwm
     - 1.3442e13 per s per A (74.4 fC over the swing)
   * - b_pwm
     - 2.011 per s
   * - a_dir
     - 1.00001
   * - b_dir
     - 0.215 nA

A frame with no comparator edge before its strobe is a dark frame. The logic then
presents 2^19 - 1 with direct low, which reads as 2.69 pA, and every bench and the
model read such a frame by that value against the input's bound rather than stopping.
The fit leaves dark frames out. The pwm, pwm_dim, direct and startup benches end a
frame at 1.6 times its nominal ramp rather than at 2^19 clocks, and the channel bench
strobes a dim frame at 1.25 times, so for them a dark frame is a bound: an edge that
came later would still read at least 20 % low, outside every reading's bound.

.. image:: sweep_transfer.png

.. image:: sweep_error.png

The plots are drawn by ``make plots`` from the tables of the ``make sweep`` run at
revision 2dc069873711 (doc/sweep.rst), on the extracted core at tt, ss_cold and
ff_hot. The worst PWM error over 20 pA to 30 nA is 1.48 % at ff_hot, and the worst
direct error is 0.432 of its bound (ff_hot, 20 nA, column at 2.5 V). Below the
specified range the PWM reading is 2.1 to 3.9 % low at 5 pA. The sweep has not been
run again since; with the mode switch, the 360-clock az and the fit as they now are,
the direct bench's five inputs give at most 0.106 of the bound (table of rows
above).

Performance
-----------

Every row of the specification is shown below at each corner, with the worst figure
over the inputs and column levels that the row's bench runs. The analog rows come
from the whole channel with the core (amp, fvf, mirror) extracted from its layout
and pd_reset and mode_switch as schematics with estimated wire loads; the rows
function_typical, function, mode_flag and dark_frame include the logic in d_cosim.
model_agreement compares the model with the same transistors. logic_bench and
logic_reset run on the RTL with the model, and the flow rows on the routed logic.

.. include:: rows.inc

The own rows direct_mismatch, pwm_mismatch and mirror_mismatch are run with 30
fixed-seed mismatch samples at tt, where the fit was made. pwm_dim is a stretch row
at 5 pA and 70 C and gates nothing. The hold row runs its 8 nA frame with the column
at 1.5 V only, so its figures are at that column level.

Mismatch
~~~~~~~~

The mirror's gain error at 1 uA is 1.04 % sigma over 30 samples (2 % allowed). The
direct reading at 8, 20 and 30 nA keeps every sample within 0.664 of its bound at tt
with the column at 0.5 and 2.5 V, and within 0.591 at ff_hot with the column at
2.5 V, and the PWM reading at 20 pA, 1 nA and 30 nA within 3.85 % (5 % allowed), in
the signoff run of the clean-clone ``.ci/run`` of 53e6c55. The random
part of the comparator's offset is 11.9 mV sigma at ff_hot (error budget, threshold
offset).

Loop margins
~~~~~~~~~~~~

The mirror loop keeps at least 67.6 degrees of phase margin at 30 nA and 10 uA with
the column at 0.5 and 2.5 V (55 allowed), and the FVF loop at least 67.0 degrees at
8 nA and 10 uA (45 allowed), both at ff_hot (signoff run of the clean-clone
``.ci/run`` of 53e6c55).

.. image:: sweep_loop_mirror.png

.. image:: sweep_loop_fvf.png

The loop curves are from the same ``make sweep`` run. The mirror loop crosses unity
gain near 1.8 to 1.9 MHz, with 14.1 to 17.9 dB of gain margin at tt and ff_hot.

Power
~~~~~

The analog supply takes 13.3 uW in the dark at tt (30 uW allowed), photocurrent
excluded (dark bench in the signoff run of the clean-clone ``.ci/run`` of 53e6c55).
Of its 4.03 uA the amplifier's tail takes 2.91 uA. The second stage carries 3.63 uA
only while the amplifier regulates (az and direct mode), because before the edge
out sits at vss and the sink is idle. These currents are from a copy of the dark
bench run by hand on the schematic netlists at tt.

Reset kick on vrst
~~~~~~~~~~~~~~~~~~

vrst is kicked when the reset switch closes at the rise of rst_pd, and the kick
depends on the frame before the reset. The channel bench feeds vrst through 1 kOhm
and watches it for 1 us after the rst rise that follows each of its seven frames.
It prints the largest excursion from the level just before the rise (vrst_kick_mv)
and the photocurrent of the frame that preceded it (vrst_kick_after_na). At tt both
extremes come about 50 ns after the rst rise, at the clock edge that raises rst_pd.

.. list-table:: vrst kick (channel bench in the signoff run of the clean-clone ``.ci/run`` of 53e6c55)
   :header-rows: 1

   * - corner
     - largest kick
     - after the frame of
     - after the 10 uA frame
     - after the dark frame
   * - tt
     - 26.96 mV
     - 33 nA
     - 22.00 mV
     - 15.45 mV
   * - ss_cold
     - 25.07 mV
     - 10 uA
     - 25.07 mV
     - 12.58 mV
   * - ff_hot
     - 47.75 mV
     - 3.5 nA
     - 41.19 mV
     - 18.17 mV

The frames from 3.5 nA to 1 uA, in which the comparator fired, leave kicks within
0.7 mV of one another at each corner (26.30 to 26.96 mV at tt, 23.50 to 23.68 mV at
ss_cold, 47.08 to 47.75 mV at ff_hot). Channels that share a vrst line and are reset
together add their kicks.

Noise
~~~~~

The sample freezes the noise of the hold node for a frame. ngspice has no periodic
noise analysis, so the figure is an estimate from .noise of the az configuration
(sample_noise bench, ``make budget``, extracted core): 0.120 nA rms at tt, 0.117 nA
at ss_cold and 0.121 nA at ff_hot, referred to the column current.

Layout
------

The core is drawn by one Magic Tcl script a block (layout/), with the kit's device
generators, and extracted with its wiring capacitance. M2 and M3 are crossed in
common centroid with dummies at both ends.

.. image:: core_layout.png

.. list-table::
   :header-rows: 1

   * - block
     - DRC errors
     - LVS
     - area
   * - amp
     - 0
     - match
     - 2002.9 um2
   * - fvf
     - 0
     - match
     - 3116.6 um2
   * - mirror
     - 0
     - match
     - 3154.6 um2

The areas and checks are from ``signoff run signoff/core.toml``. pd_reset and
mode_switch are not drawn.

Hold node shield
~~~~~~~~~~~~~~~~

A TopMetal2 plate on vss covers the hold capacitor CH and the corner of the sample
switches in the mirror, from x 36.5 to 61.35 um and y 7.0 to 34.5 um of the cell. It
is fed from CH's bottom plate through a TopMetal1 pad left of CH. The plate keeps
lines that an array routes over the channel off the hold node, and it keeps light off
every diffusion on hold (the hold strips of MSW, MSD and MPC). The same area is a
keep-out for the array. No TopMetal2 may be routed over it, other TopMetal2 must keep
the kit's spacing to the plate, and metal fill is blocked there (NoMetFiller, 160/0,
drawn over the plate).

Below the plate, vss stands between hold and the lines that pass it on the lower
metals: metal3 over the held half's gate bar and gates, metal2 beside the bar, a
metal2 strip and a metal1 wall between w and hold at the switches, a metal4 wall
between w's riser and the hold via stack, and metal5 around the hold via island. The
project's own rule script rules/hold_shield.drc, run by ``make rules`` on every drawn
block, traces hold and vss from the layout's labels and fails for any MIM top plate or
diffusion on hold that is not under TopMetal2 on vss. The planted fault
tests/faults/dropped_hold_shield.patch removes the plate, and ``make rules`` then
fails.

The wiring capacitance onto hold in the extracted mirror is listed below for the lines
that move after the sample opens, and for the sample's own controls. The figures are
from ``signoff extract signoff/core.toml mirror`` (build/extracted/mirror.spice, the
netlist that the benches simulate), and a plain Magic extraction of
build/layout/mirror.gds with coupling capacitance gives the same values. The lines
late and edge belong to the mode switch, which is not drawn, so their capacitance
onto hold is not known yet.

.. list-table::
   :header-rows: 1

   * - line
     - moves
     - capacitance onto hold
   * - w
     - with the column, once the column switch closes
     - 0.025 fF
   * - col
     - with the column
     - 0.009 fF
   * - connect
     - when the column switch closes
     - 0.004 fF
   * - connect_b
     - when the column switch closes
     - 0.0015 fF
   * - cas_gate (reg)
     - at the end of az and at the comparator edge
     - 0.006 fF
   * - sample
     - as the sample opens
     - 0.019 fF
   * - sample_b
     - as the sample opens
     - 0.080 fF
   * - charge
     - at the pre-charge only
     - 0.012 fF
   * - vss
     - never
     - 43.5 fF

The 8 nA reading falls by 0.138 nA at tt, 0.148 nA at ss_cold and 0.170 nA at
ff_hot from a 0.5 V to a 2.5 V column (direct bench, column_shift_na in the signoff
run of the clean-clone ``.ci/run`` of 53e6c55), against 0.445 nA at tt before the
shield, when w had 0.243 fF onto hold. About 0.045 nA at tt follows w through its
remaining 0.025 fF, and the rest follows sink_mid, which moves 30 mV with the column,
through the sink's output conductance (design failures, Sample not settled at a
column end).

Real-number model
-----------------

model/channel_model.sv models the channel with real values for chip simulations.
After rst falls, pd starts from vrst - vinj and falls at (Iph + ileak) / cint. The
edge rises td after pd crosses vref + offset, and the mode latch holds it until rst.
While az is high the column switch is open and col carries nothing. Between az and
the edge the column carries the sample's residue, and after the edge it settles to
gain x Iph + residue. Gain and residue are linear in the column voltage between
their values at 0.5 and 2.5 V, and held at those values outside.

The column settles as the channel's transistors do after their own edge. The
handover first drives the column with a pulse of about 20 uA for about 1.1 us (0.2 to
1 us at ss_cold), until x has recovered. The model carries the pulse's measured
charge over its measured length. The column then approaches its final value with a
fast tail, whose time constant goes as 1 / (Ibias + Iph) (0.15 to 0.18 us at 8 nA),
and a slow tail of about 2.1 us whose size falls as a power of Iph (about 2.2 nA
at 8 nA, 0.45 nA at 3 uA). The pulse length and charge and the slow tail's time
constant are interpolated in log(Iph) between 8 nA and 3 uA, and held outside that
span. The fast tail is held at its measured size for its first 0.3 us, because
traced back to the pulse's end at a bright input it would grow without bound.

The ramp is solved for its crossing at every change of iph or rst, so pd costs no
events between changes. The column is stepped at 10 ns only while its tails exceed
0.1 pA.

.. list-table::
   :header-rows: 1

   * - port
     - type
     - description
   * - iph
     - real, A
     - photocurrent out of pd
   * - vcol
     - real, V
     - column voltage, held by the column ADC's input
   * - rst
     - logic
     - the logic's rst_pd
   * - az
     - logic
     - the logic's az
   * - edge
     - logic
     - comparator edge (mode latch)
   * - icol
     - real, A
     - column current
   * - vpd
     - real, V
     - pd, updated at events only

The parameters are read at time 0 from the file that ``+model_params=FILE`` names,
one line of name, value and unit each. model/params/tt.txt, ss_cold.txt and
ff_hot.txt are written by ``make model-params`` from the model bench's block runs.
Besides those in the table, each file holds the bench levels vrst = 2.7 V and
vref = 1.5 V, the column ends vcol_low = 0.5 V and vcol_high = 2.5 V at which gain
and residue are measured, the inputs current_dim = 8 nA and current_bright = 3 uA at
which the settling is measured, and the sink bias, 100 nA.

.. list-table:: Model parameters (model/params, ``make model-params`` at 580d036)
   :header-rows: 1

   * - parameter
     - unit
     - tt
     - ss_cold
     - ff_hot
   * - cint
     - F
     - 60.9 f
     - 60.6 f
     - 60.9 f
   * - vinj
     - V
     - -14.8 m
     - -14.4 m
     - -17.1 m
   * - offset
     - V
     - -1.43 m
     - -2.13 m
     - -1.16 m
   * - td
     - s
     - 40.6 n
     - 40.5 n
     - 42.0 n
   * - ileak
     - A
     - 5.86 f
     - 5.91 f
     - -37.6 f
   * - gain_low
     - A/A
     - 1.00003
     - 1.00000
     - 1.00014
   * - gain_high
     - A/A
     - 1.00000
     - 1.00000
     - 1.00000
   * - residue_low
     - A
     - -121 p
     - -113 p
     - -111 p
   * - residue_high
     - A
     - -256 p
     - -260 p
     - -279 p
   * - pulse_dim
     - s
     - 1.06 u
     - 218 n
     - 1.19 u
   * - pulse_bright
     - s
     - 1.09 u
     - 939 n
     - 1.23 u
   * - charge_dim
     - C
     - 20.5 p
     - 0.671 p
     - 24.7 p
   * - charge_bright
     - C
     - 18.5 p
     - 14.7 p
     - 22.1 p
   * - fast_dim
     - A
     - 32.5 n
     - 18.9 n
     - 44.8 n
   * - tau_fast_dim
     - s
     - 154 n
     - 143 n
     - 176 n
   * - slow_dim
     - A
     - 2.21 n
     - 2.17 n
     - 2.36 n
   * - slow_bright
     - A
     - 459 p
     - 430 p
     - 434 p
   * - tau_slow_dim
     - s
     - 2.14 u
     - 2.08 u
     - 2.22 u
   * - tau_slow_bright
     - s
     - 2.15 u
     - 2.07 u
     - 2.27 u

The model bench (``model``, scripts/model.tcl) takes cint, vinj, offset, td and ileak
from the comparator-path bench (benches/model_front.sp: pd_reset, amp, mode_switch,
fvf and mirror wired in the bench, 30 nA and 1 nA ramps and pd held at 2.1 V); gain
and residue at both column ends from the direct-path bench (benches/model_direct.sp:
the core blocks alone, 100 nA then 3 uA after an az phase, with the column at 0.5
and then 2.5 V); and the pulse and tails from the settling bench
(benches/model_settle.sp: the leaves wired as in the channel, 8 nA and 3 uA frames
timed from the channel's own edge; the fast tail at 8 nA alone, 0.3 and 0.6 us after
the pulse). None of these benches reads spice/channel.spice. At ss_cold the dim
pulse is short and small: x recovers within 0.22 us there. The bench then runs the
model in Icarus and the whole channel's transistors at 20 pA, 200 pA, 2 nA, 12 nA
and 25 nA in PWM mode and at 12 nA, 25 nA, 50 nA, 500 nA and 10 uA in direct mode
with the column at 0.5 V and at 2.5 V, none of which a parameter run used, and
compares the two readings against the larger of 2 % of reading and 0.4 nA, at the
reading (10 us after the edge, the datasheet's minimum edge-to-strobe time) and at an
early read, the column averaged over 1.9 to 2.0 us after the edge. A point at which
either gives no comparator edge is read as a dark frame, as the logic presents it.

.. list-table:: Model agreement, error over the bound (model bench in the signoff run of the clean-clone ``.ci/run`` of 53e6c55)
   :header-rows: 1

   * - corner
     - PWM, worst
     - direct at the reading, 0.5 / 2.5 V
     - direct at the early read, 0.5 / 2.5 V
     - worst point
   * - tt
     - 0.033
     - 0.035 / 0.031
     - 0.364 / 0.349
     - 12 nA, 0.5 V, both reads
   * - ss_cold
     - 0.031
     - 0.071 / 0.065
     - 0.157 / 0.149
     - 12 nA at the reading, 50 nA early, 0.5 V
   * - ff_hot
     - 0.037
     - 0.022 / 0.024
     - 0.686 / 0.766
     - 12 nA, early, 2.5 V

The PWM points agree within 0.04 of the bound at every corner, and the direct points
within 0.08 at the reading. The early read is the hardest at 12 nA, the input nearest
the handover: at ff_hot with the column at 2.5 V the channel's column carries
16.69 nA 2 us after the edge against the model's 16.38 nA.

In a chip simulation the model stands in for the channel and channel_logic drives
it, with the logic's rst_pd on the model's rst and az on az. The logic bench
(tests/logic_bench.sv) is an example of that connection.

Logic
-----

The logic counts clocks from the fall of rst_pd with a saturating 19-bit counter and
stops at the first rising edge of the synchronised edge after rst_pd has fallen, so
a level left high from the previous frame never stops a count. The direct flag is
set when the count is below the threshold pin. A strobe before any edge presents
2^19 - 1 with direct low. az follows rst by one clock, and rst_pd is rst stretched by
K = 4 clocks; both are defined from the first clock with rst high.

The self-checking bench around the model (``logic`` bench, scripts/logic_bench.tcl)
runs dim, handover and bright frames with each corner's parameters, a strobe before
any edge, saturated frames of 2^19 counts, a 10 uA frame followed by a dim one at the
minimum rst width, az and rst_pd at power-up and the threshold pin moved. The model
keeps no analog state from one frame to the next, so the dim frame after the bright
one checks the counter's restart only. What a bright frame leaves in the channel (the
kick on vrst and the sample's settling) is run on the transistors by the channel and
sample benches. It runs
219 checks over the three parameter sets with no failure, and its reset test finds
no output unknown after reset (``tclsh scripts/logic_bench.tcl``).

The logic goes through the stock OpenROAD flow on the kit's platform (flow/,
``make flow``), timed at the slow and fast corners with a 5 % derate at 20 MHz.

.. list-table:: Flow (``signoff sim signoff/channel.toml flow``)
   :header-rows: 1

   * - figure
     - value
   * - worst setup slack
     - 38.1 ns
   * - worst hold slack
     - 0.112 ns
   * - routing and antenna violations
     - 0
   * - cells after synthesis
     - 285
