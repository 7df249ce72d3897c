Error budget
============

Each reading row of the specification is split among its sources. The terms are
spreads from the typical corner, added linearly, because the gain and offset fit
made at typical removes the typical value of each. The PWM terms act on the
charge Q = Cint x 1.2 V. Simulation puts Cint at 59.4 fF (50 fF of photodiode and
9.4 fF of switch, input and wire), so Q is 71.3 fC. The direct terms that act on a
gain act on the whole current of M3, Iph + Ibias, so below about 120 nA the
direct row is set in nanoamperes.

Every simulated figure below comes from the schematic netlists. The run that made
it is named in the table: ``signoff run`` is ``signoff run signoff/channel.toml``
as ``make test`` calls it, ``make lowend`` is the 30-sample low-end run, and the
block benches are the decks in benches/blocks run at tt, ss_cold and ff_hot.

PWM reading
-----------
Limit: 5 % of reading from 20 pA to 30 nA at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - source
     - planned share
     - first cut
   * - comparator delay
     - 1.2 %
     - td = 30.1 ns at tt, 28.6 ns at ss_cold, 32.5 ns at ff_hot on the 30 nA ramp
       (pwm bench, ``signoff run``); spread 3.9 ns against 15 ns. Its fit residue
       is part of the 0.84 % worst error left at tt.
   * - threshold offset
     - 0.4 %
     - systematic threshold error -0.14 mV at tt, -0.12 and -0.17 mV at the
       extremes on the 20 pA ramp (amp block bench), under 0.02 % of 1.2 V.
       Random offset is not in this row: see below.
   * - reset charge injection
     - 0.4 %
     - +11.6 mV at tt, +11.0 and +12.4 mV at the extremes (pd_reset block bench);
       spread 0.7 mV, 0.06 % of 1.2 V.
   * - leakage
     - 0.5 %
     - 0.7 fA at tt and 36 fA at ff_hot, averaged over the ramp (pd_reset block
       bench), 0.18 % of 20 pA at ff_hot. At pd = 1.5 V it reaches 0.12 pA.
   * - node capacitance and kickback
     - 1.0 %
     - kickback 0.09 fC between crossing and firing (amp block bench), 0.13 % of Q.
       The capacitance spread is inside the totals below.
   * - reserve
     - 1.5 %
     -
   * - total
     - 5 %
     - worst 0.69 % at ss_cold, 0.84 % at tt, 1.50 % at ff_hot (pwm bench, row
       pwm_reading, ``signoff run``)

The amplifier's random input offset, 10.9 mV sigma at a common mode of 1.5 V over
30 samples (amp block bench), moves the threshold of each channel and so its PWM
gain by about 0.9 % sigma. The fit cannot remove it. No locked row runs the PWM
reading under mismatch, and this term is listed as open in the pending list.

Direct reading
--------------
Limit: 5 % of reading or 1 nA, whichever is larger, from 8 nA to 10 uA at every
corner, with the column at 0.5 and 2.5 V.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 38

   * - source
     - planned at 8 nA
     - planned above 120 nA
     - first cut
   * - threshold offset
     - 0.05 nA
     - 0.3 %
     - DC error z - x under 0.1 mV at every corner (amp block bench)
   * - leakage
     - 0.05 nA
     - none
     - not separated; inside the totals
   * - mirror gain spread over corners
     - 0.38 nA
     - 1.0 %
     - inside the totals
   * - subtraction offset over corners and column level
     - 0.3 nA
     - 0.3 %
     - idle column current moves by 0.070 nA (tt and ss_cold) and 0.094 nA
       (ff_hot) between 0.5 and 2.5 V (fvf block bench); 0.07 nA at 8 nA in the
       direct bench at tt
   * - settling at the reading
     - 0.1 nA
     - 0.3 %
     - read 15 to 20 us after the edge; inside the totals
   * - total
     - 1 nA
     - 5 %
     - worst 0.072 of the bound, at ff_hot with the column at 0.5 V (direct bench,
       row direct_reading, ``signoff run``)

Mismatch
--------
The specification's mirror row holds the gain error at 1 uA to 2 % sigma. The
plan split it as M2 and M3 1.0 %, amplifier offset 0.3 % and subtraction sinks
0.3 %. The mirror bench measured 1.20 % sigma at tt over 30 samples (row mirror_mismatch, ``signoff run``).

At the low end of direct mode the mismatch acts on the standing Ibias + Iph as an
untrimmed offset. The 30-sample run of the own row direct_mismatch in ``signoff run``
(the same runs as ``make lowend``) gives the error of the direct reading against the fit made at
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

More than half of the untrimmed channels miss the 1 nA bound at 8 nA. A hand estimate from
the kit's spread (4.5 mV um for PMOS, 7 mV um for NMOS) and the simulated gm/ID
gives 1.3 nA for M2 and M3 at 108 nA (gm/ID of 24) and 0.7 nA for the two sinks
(gm/ID of 9.7), about 1.5 nA together, close to the run. More gate area cannot
close the gap at a pixel's size. The standing current has to be cancelled in the
channel, for example by a subtraction sink that works as a current copier and
samples the idle current during reset. Until then the row stands open.
