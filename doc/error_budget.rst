Error budget
============

Each reading row of the specification is split among its sources. Systematic
terms are spreads from the typical corner, added linearly, because the gain and
offset fit made at typical removes the typical value of each. Random terms
(mismatch) are three sigma, added linearly to the rest. The PWM terms act on the
charge Q = Cint x 1.2 V. Cint is cpd (50 fF) plus the 10.8 fF that the channel
itself puts on pd, so Q is 73.0 fC. In direct mode the idle current of the mirror
is sampled and subtracted each frame, so gain terms act on Iph alone and the low
end is set in nanoamperes by what the sample leaves behind.

Every simulated figure below comes from the extracted core (amp, fvf and mirror)
with pd_reset and mode_switch as schematics, through ``make budget``, which runs
the budget benches (comparator, offset, injection, pd_node, leakage, gain, sample,
hold, settling) at tt, ss_cold and ff_hot, the offset bench over 30 mismatch
samples at each of the three corners, and the mirror bench over 30 samples at tt,
then prints every figure with its corner and run folder. The PWM benches hold az
low; the direct benches run an az phase before each frame. No row of ``signoff
run`` reads the budget benches, except hold and mirror.

PWM reading
-----------
Limit: 5 % of reading from 20 pA to 30 nA at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - source
     - share
     - simulated (``make budget``)
   * - comparator delay
     - 1.2 %
     - On the 30 nA ramp (0.5 V/us), from pd crossing vref to the amplifier
       output at mid supply: 35.2 ns at tt, 34.1 ns at ss_cold, 36.6 ns at
       ff_hot. The fit residue td x Imax/(2Q) at tt is 0.72 % and the spread
       of 1.4 ns (ff_hot) adds 0.06 %, 0.78 % together. The output drives only
       the mode latch and the open pass gate to M4's gate in PWM mode. On the
       20 pA ramp the output rises 4.6 to 5.3 ns before pd reaches vref at
       every corner (the comparator's kickback), under 0.001 % of the 3.6 ms
       period.
   * - threshold offset, systematic
     - 0.4 %
     - Trip point against vref, pd swept slowly with the latch held clear:
       +0.002 mV at tt, +0.008 mV at ss_cold, -0.001 mV at ff_hot (2 uV
       steps). The spread is under 0.001 %.
   * - threshold offset, random (3 sigma)
     - 2.0 %
     - Sigma of the same trip point over 30 samples: 11.8 mV at tt, 11.7 mV at
       ss_cold, 11.9 mV at ff_hot. Three sigma at ff_hot is 36 mV, 3.0 % of the
       gain, over its share. The own row pwm_mismatch, which reads the PWM
       error in each of 30 samples at 20 pA, 1 nA and 30 nA, stays met
       (3.85 % worst, ``signoff run``).
   * - reset charge injection
     - 0.4 %
     - Step of pd when the reset switch opens, in the dark: +13.1 mV (1.09 % of
       1.2 V) at tt, +11.9 mV (0.99 %) at ss_cold, +14.5 mV (1.20 %) at ff_hot.
       The spread is 1.4 mV at ff_hot, 0.11 %.
   * - leakage into pd at 70 C
     - 0.5 % (0.1 pA)
     - Current into pd from the channel in PWM mode, pd held: 0.198 pA at
       1.5 V, -0.025 pA at 2.7 V and 0.063 pA averaged over five levels from
       1.5 to 2.7 V at ff_hot, 0.31 % of 20 pA on the ramp's average, within
       its share; the 1.5 V point alone is twice the share. At tt and ss_cold
       it stays under 0.008 pA.
   * - node capacitance and kickback
     - 0.5 %
     - pd's own capacitance from 2.65 to 1.6 V: 10.83 fF at tt, 10.72 fF at
       ss_cold, 10.96 fF at ff_hot, a spread of 0.13 fF or 0.21 % of Cint.
       Charge the comparator draws from pd from 0.1 V above vref until the
       mode latch starts to set, pd driven at the 30 nA slope: 0.07 fC at tt,
       0.03 fC at ss_cold, 0.10 fC at ff_hot (spread 0.04 fC, 0.06 % of Q).
       At the 20 pA slope, from 5 mV above vref: 0.20, 0.15 and 0.25 fC
       (spread 0.05 fC, 0.07 % of Q). Together 0.34 % at most.
   * - reserve
     - 0
     -
   * - total
     - 5.0 %
     - The static terms add to about 1.5 % at ff_hot and the random offset
       adds 3.0 %, 4.5 % in all. The random offset is over its share and the
       leakage within it only on the ramp's average.

Direct reading
--------------
Limit: 5 % of reading or 1 nA, whichever is larger, from 8 nA to 10 uA at every
corner, with the column at 0.5 and 2.5 V. The idle column current is sampled in
every reset and subtracted while reading, so the amplifier's offset and the
mismatch of M2, M3 and the sinks cancel, gain terms act on Iph alone, and the low
end is set by what the sample leaves. The sample's figures below are from the
extracted core; the held half's gm of about 0.5 uS turns 1 mV on the hold node
into 0.5 nA.

.. list-table::
   :header-rows: 1
   :widths: 28 13 13 46

   * - source
     - at 8 nA
     - above 120 nA
     - simulated (``make budget``)
   * - threshold offset, systematic and random
     - cancelled by the sample
     - cancelled
     - see Mismatch
   * - leakage into pd at 70 C
     - 0.05 nA
     - none
     - not measured in direct mode, where pd is held on x; the PWM figure at
       ff_hot is 0.2 pA at most, 0.4 % of the share
   * - mirror gain spread over corners
     - 0.35 % of 8 nA, 0.03 nA
     - 1.0 %
     - Gain error on Iph alone, the idle column current taken off (column at
       1.5 V): at 8 nA 0.0015 % at tt, 0.0014 % at ss_cold and 0.0016 % at
       ff_hot; at 120 nA and 1 uA under 0.002 %. The idle column current left
       by the sample is -0.25 nA at tt, -0.08 nA at ss_cold and -0.48 nA at
       ff_hot, a spread of 0.23 nA that the fit at typical does not remove.
   * - mirror gain, random (3 sigma)
     - 3.6 % of 8 nA, 0.3 nA
     - 3.6 %
     - Gain error at 1 uA over 30 samples at tt: 1.04 % sigma (3.1 % at
       three sigma), mean -0.06 % (``make budget``, and row mirror_mismatch).
   * - sample: switch charge and feedthrough over corners
     - 0.15 nA
     - none
     - Step of the hold node when the sample switch opens: 0.50 mV at tt,
       0.45 mV at ss_cold, 0.56 mV at ff_hot, a spread of 0.06 mV or 0.03 nA.
       The idle column current above carries the charge with the rest of the
       sample's residue.
   * - sample: switch charge mismatch (3 sigma)
     - 0.1 nA
     - none
     - within the direct_mismatch run (see Mismatch)
   * - sample: hold droop at ff_hot over a 2^19-count frame
     - 0.05 nA
     - none
     - Drift of the 8 nA reading from 10 us to 26.2 ms after the release (hold
       bench, column at 1.5 V, shielded extraction, signoff run of the clean-clone ``.ci/run`` of
       53e6c55): 0.11 nA at tt, -0.02 nA at ss_cold, 0.67 nA at ff_hot, nearly
       all from a junction the extraction puts on the dummy MSD: it is given
       hold's metal1 area, 12.1 um2, against 0.23 um2 of drawn diffusion on
       hold. With the dummy's drawn area the same decks drift -0.001, -0.029 and
       -0.004 nA (run by hand on the core before the mode switch's pass gate,
       see the design failures). The hold row is met as extracted (0.654 of the
       bound at ff_hot with the column at 1.5 V, same run). Open item hold_droop_ff_hot.
   * - sample: settling in az, and z against x between az and read
     - 0.1 nA
     - 0.1 %
     - The hold node is within 0.1 mV (0.05 nA) of its final value 11.70 us
       after the start of az at tt, 11.74 us at ss_cold and 12.03 us at
       ff_hot, after a 10 uA frame with the column at 1.5 V, and at most
       12.56 us with the column at 0.5 or 2.5 V (sample bench at revision
       b2b0a36). After an idle reset it takes up to 16.3 us (ss_cold, column
       at 0.5 V). All lie inside the 18 us of the 360-clock az.
   * - settling at the reading (edge to strobe)
     - 0.1 nA
     - 0.3 %
     - The column is within 0.1 nA of its final value 7.9 us after the edge at
       tt, 6.8 us at ss_cold and 8.6 us at ff_hot (settling bench, 8 nA to
       10 uA), inside the 10 us edge-to-strobe time.
   * - reserve
     - 0.12 nA
     - none
     -
   * - total
     - 1.0 nA
     - 5.0 %
     - worst 0.106 of the bound, at ff_hot with the column at 2.5 V (direct
       bench, row direct_reading, signoff run of the clean-clone ``.ci/run`` of
       53e6c55)

Noise is kept apart from this static budget. When the sample switch opens, the
noise on the hold node is frozen for the frame, and the held half's gm turns it
into an error of the direct reading. ngspice has no periodic noise analysis and its
devices are silent in transient, so the figure is an estimate from .noise. The
sample_noise bench holds the whole channel in the az configuration at dc (az and
rst high) and integrates the output noise of the hold node from the frame rate
(38.1 Hz, since slower noise is in the sample and the reading alike) to 1 GHz. The
hold node's noise falls off above about 100 kHz, and less than 1 % of the integral
lies above 10 MHz. The result is multiplied by the held half's gm, taken as the
hold node's move for a dc step of 1 nA either way into the sink's drain, at the
operating point that the held half keeps while reading. The figures are from
``make budget BUDGET_JOBS=3`` on the extracted core, which runs the bench with the
others.

.. list-table::
   :header-rows: 1

   * - corner
     - hold node, rms
     - held half gm
     - sampled noise, rms
   * - tt
     - 237 uV
     - 0.505 uS
     - 0.120 nA
   * - ss_cold
     - 226 uV
     - 0.517 uS
     - 0.117 nA
   * - ff_hot
     - 255 uV
     - 0.476 uS
     - 0.121 nA

The estimate is 17 to 21 % over the aim of about 0.1 nA rms at every corner.
On the core before the direct path's headroom fix (mirror pair 48 um / 3.2 um,
figures 0.117 to 0.122 nA), the per-device noise vectors of a copy of the bench
deck put two thirds of the noise power in the channel noise of M2 and M3, which
the FVF loop and the mirror copy onto the sink's current; the FVF's bias sink gave
13 %, the held and fixed halves of the sink 16 to 19 % together, and flicker noise
about 1 %. That breakdown has not been run again on this core.

The kit's PSP model gives a fully-on thick-oxide NMOS negative thermal noise in
.noise. The sample switch is not fully on, since its gate sits at vsw (1.65 V at tt,
0.9 V above the hold node). On the earlier core its own term, read per device
from the noise vectors of the same copy deck, was positive at every corner, 11.6
to 14.5 uV or 0.3 % of the power, and within 1 % of 4kT times its measured
conductance on its path to the hold node. The bench prints that 4kT figure as
switch_noise_uv: 17.2 uV at tt, 15.5 uV at ss_cold and 19.4 uV at ff_hot on this
core, under 0.6 % of the power. The .noise total is therefore used as simulated,
with no term replaced.

Mismatch
--------
The specification's mirror row holds the gain error at 1 uA to 2 % sigma. With the
idle current sampled, the mirror bench measures 1.04 % sigma at tt over 30 samples
(row mirror_mismatch, ``signoff run``, and ``make budget``); the sample takes the
offset part of the mismatch away, and the rest acts on Iph alone.

The own row direct_mismatch reads the direct reading at 8, 20 and 30 nA in 30
mismatch samples at tt, column at 0.5 and 2.5 V, against the fit made at typical,
and the own row direct_mismatch_hot the same 30 samples at ff_hot with the column at
2.5 V, where the low end's column dependence is largest (signoff run of the
clean-clone ``.ci/run`` of 53e6c55, figures by ``tclsh scripts/bench_post.tcl
spread`` over its run logs, the same as ``make lowend``):

.. list-table:: direct_mismatch, tt
   :header-rows: 1

   * - light
     - column
     - mean
     - sigma
     - worst
     - samples over the bound (1 nA, and 1.5 nA at 30 nA)
   * - 8 nA
     - 0.5 V
     - 0.07 nA
     - 0.11 nA
     - 0.31 nA
     - 0 of 30
   * - 8 nA
     - 2.5 V
     - -0.07 nA
     - 0.11 nA
     - -0.29 nA
     - 0 of 30
   * - 20 nA
     - 0.5 V
     - 0.06 nA
     - 0.27 nA
     - 0.66 nA
     - 0 of 30
   * - 20 nA
     - 2.5 V
     - -0.08 nA
     - 0.27 nA
     - -0.62 nA
     - 0 of 30
   * - 30 nA
     - 0.5 V
     - 0.05 nA
     - 0.40 nA
     - 0.96 nA
     - 0 of 30
   * - 30 nA
     - 2.5 V
     - -0.09 nA
     - 0.40 nA
     - -0.89 nA
     - 0 of 30

.. list-table:: direct_mismatch_hot, ff_hot
   :header-rows: 1

   * - light
     - column
     - mean
     - sigma
     - worst
     - samples over the bound (1 nA, and 1.5 nA at 30 nA)
   * - 8 nA
     - 2.5 V
     - -0.10 nA
     - 0.09 nA
     - -0.30 nA
     - 0 of 30
   * - 20 nA
     - 2.5 V
     - -0.12 nA
     - 0.24 nA
     - -0.59 nA
     - 0 of 30
   * - 30 nA
     - 2.5 V
     - -0.13 nA
     - 0.35 nA
     - -0.83 nA
     - 0 of 30

Before the sample the same row gave 1.67 nA sigma at 8 nA, and 36 of 60 samples
missed the bound. The remaining sigma grows with the light, as the gain mismatch
of M2 and M3 does (1.3 % of Iph). The mean moves by about 0.14 nA between the two
column levels at tt (0.45 nA before w was shielded from hold, and 0.19 nA with the
260-clock az, in which the sample had not settled at a column end). w is left with
0.025 fF to hold in the extracted mirror, against 0.5 pF of hold capacitance, and
the rest follows sink_mid through the sink's output conductance (design failures,
Sample not settled at a column end; open item column_shift_8n). At ff_hot the mean
at 2.5 V is 0.03 to 0.04 nA further down than at tt.
