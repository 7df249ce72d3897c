Error budget
============

Each reading row of the specification is split among its sources. Systematic
terms are spreads from the typical corner, added linearly, because the gain and
offset fit made at typical removes the typical value of each. Random terms
(mismatch) are three sigma, added linearly to the rest. The PWM terms act on the
charge Q = Cint x 1.2 V. Cint is cpd (50 fF) plus the 8.7 fF that the channel
itself puts on pd, so Q is 70.4 fC. In direct mode the idle current of the mirror
is to be sampled and subtracted each frame, so gain terms act on Iph alone and the
low end is set in nanoamperes by what the sample leaves behind.

Every simulated figure below comes from the schematic netlists through
``make budget``, which runs the budget benches (comparator, offset, injection,
pd_node, leakage, gain) at tt, ss_cold and ff_hot, the offset bench over 30
mismatch samples at each of the three corners, and the mirror bench over 30
samples at tt, then prints every figure with its corner and run folder. The
benches drive the whole channel subcircuit with the idle-current sample held off
(az low). No row of ``signoff run`` reads them.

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
       output at mid supply: 30.1 ns at tt, 28.6 ns at ss_cold, 32.5 ns at
       ff_hot. The fit residue td x Imax/(2Q) is 0.64 % and the spread of
       2.4 ns (ff_hot) adds 0.10 %, 0.74 % together. On the 20 pA ramp the
       delay is 179 ns at tt, 157 ns at ss_cold and 201 ns at ff_hot, under
       0.001 % of the 3.5 ms period.
   * - threshold offset, systematic
     - 0.4 %
     - Trip point against vref, pd swept slowly with the latch held clear:
       +0.002 mV at tt, +0.008 mV at ss_cold, 0.000 mV at ff_hot (2 uV
       steps). The spread is under 0.001 %.
   * - threshold offset, random (3 sigma)
     - 2.0 %
     - Sigma of the same trip point over 30 samples: 11.1 mV at tt, 10.9 mV at
       ss_cold, 11.4 mV at ff_hot. Three sigma at ff_hot is 34 mV, 2.9 % of the
       gain, over its share.
   * - reset charge injection
     - 0.4 %
     - Step of pd when the reset switch opens, in the dark: +12.3 mV (1.03 % of
       1.2 V) at tt, +11.7 mV (0.97 %) at ss_cold, +13.2 mV (1.10 %) at ff_hot.
       The spread is 0.82 mV at ff_hot, 0.07 %.
   * - leakage into pd at 70 C
     - 0.5 % (0.1 pA)
     - Current into pd from the channel in PWM mode, pd held: 0.73 pA at
       1.5 V, 0.05 pA at 2.7 V and 0.26 pA averaged over five levels from 1.5
       to 2.7 V at ff_hot, 1.3 % of 20 pA, over its share. At tt and ss_cold
       it stays under 0.006 pA.
   * - node capacitance and kickback
     - 0.5 %
     - pd's own capacitance from 2.65 to 1.6 V: 8.72 fF at tt, 8.64 fF at
       ss_cold, 8.82 fF at ff_hot, a spread of 0.10 fF or 0.17 % of Cint.
       Charge the comparator draws from pd from 0.1 V above vref until the
       mode latch starts to set, pd driven at the 30 nA slope: 0.11 fC at tt,
       0.10 fC at ss_cold, 0.18 fC at ff_hot (spread 0.07 fC, 0.09 % of Q).
       At the 20 pA slope, from 5 mV above vref: 0.32, 0.13 and 0.30 fC
       (spread 0.19 fC at ss_cold, 0.27 % of Q). Together 0.44 % at most.
   * - reserve
     - 0
     -
   * - total
     - 5.0 %
     - The static terms add to 2.6 % at ff_hot, of which leakage is 1.3 %, and
       the random offset adds 2.9 %, 5.5 % in all. The two terms over their
       shares stand in the pending list.

Direct reading
--------------
Limit: 5 % of reading or 1 nA, whichever is larger, from 8 nA to 10 uA at every
corner, with the column at 0.5 and 2.5 V. The present circuit has no idle-current
sample yet, so the terms that the sample cancels still act on the standing
current (see Mismatch).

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
     - not cancelled in the present circuit; see Mismatch
   * - leakage into pd at 70 C
     - 0.05 nA
     - none
     - not measured in direct mode. The PWM figure at ff_hot (0.73 pA at
       1.5 V) is 1.5 % of the share.
   * - mirror gain spread over corners
     - 0.35 % of 8 nA, 0.03 nA
     - 1.0 %
     - Gain error on Iph alone, the idle column current taken off (column at
       1.5 V): at 8 nA -0.0002 % at tt and ss_cold and -0.0005 % at ff_hot; at
       120 nA -0.0001, -0.0001 and -0.0002 %; at 1 uA under 0.0001 % at
       every corner. The largest spread is 0.0002 % (8 nA, ff_hot). The idle
       column current is 0.0003 nA at tt, -0.004 nA at ss_cold and 0.007 nA at
       ff_hot.
   * - mirror gain, random (3 sigma)
     - 3.6 % of 8 nA, 0.3 nA
     - 3.6 %
     - Gain error at 1 uA over 30 samples at tt: 1.20 % sigma (3.6 % at three
       sigma), mean -0.34 %. The figure holds the untrimmed idle offset as
       well, about 0.17 % of 1 uA.
   * - sample: switch charge and feedthrough over corners
     - 0.15 nA
     - none
     - not yet simulated
   * - sample: switch charge mismatch (3 sigma)
     - 0.1 nA
     - none
     - not yet simulated
   * - sample: hold droop at ff_hot over a 2^19-count frame
     - 0.05 nA
     - none
     - not yet simulated
   * - sample: settling in az, and z against x between az and read
     - 0.1 nA
     - 0.1 %
     - not yet simulated
   * - settling at the reading (edge to strobe)
     - 0.1 nA
     - 0.3 %
     - not yet simulated
   * - reserve
     - 0.12 nA
     - none
     -
   * - total
     - 1.0 nA
     - 5.0 %
     - worst 0.072 of the bound, at ff_hot with the column at 0.5 V (direct
       bench, row direct_reading, ``signoff run``)

Mismatch
--------
The specification's mirror row holds the gain error at 1 uA to 2 % sigma. The
mirror bench measured 1.20 % sigma at tt over 30 samples (row mirror_mismatch,
``signoff run``, and ``make budget``).

Until the idle current is sampled, the mismatch of M2, M3, the two Ibias sinks
and the amplifier acts on the standing Ibias + Iph as an untrimmed offset. The
30-sample run of the own row direct_mismatch in ``signoff run`` (the same runs as
``make lowend``) gives the error of the direct reading against the fit made at
typical:

.. list-table::
   :header-rows: 1

   * - light
     - column
     - mean
     - sigma
     - worst
     - samples over the 1 nA bound
   * - 8 nA
     - 0.5 V
     - -0.35 nA
     - 1.67 nA
     - 3.75 nA
     - 18 of 30
   * - 8 nA
     - 2.5 V
     - -0.42 nA
     - 1.67 nA
     - 3.68 nA
     - 18 of 30
   * - 20 nA
     - 0.5 V
     - -0.40 nA
     - 1.83 nA
     - 4.15 nA
     - 18 of 30
   * - 20 nA
     - 2.5 V
     - -0.47 nA
     - 1.83 nA
     - 4.08 nA
     - 18 of 30
   * - 30 nA
     - 0.5 V
     - -0.44 nA
     - 1.96 nA
     - 4.48 nA
     - 11 of 30
   * - 30 nA
     - 2.5 V
     - -0.51 nA
     - 1.96 nA
     - 4.41 nA
     - 11 of 30

More than half of the untrimmed channels miss the 1 nA bound at 8 nA, so the row
stands open until the idle-current sample is built.
