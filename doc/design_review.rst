Design review
=============

The plan of the channel was reviewed before circuit design by reviewers who had no
part in it, working concrete cases through it by hand, and it was read once more
later for two further cases. Each finding below failed in a case that the review
could show. The table gives the case, its severity, the fix made to the plan or
the circuit, and the test or run that covers it. Figures are from the schematic
netlists; the run that made each is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - FVF loop at 10 uA, worst at ff_hot: gm1 stays near 2.5 uS at the 100 nA
       bias while gm2 reaches about 100 uS, so the margin is about 20 degrees
       against 45.
     - high
     - Cf, a 75 fF cap_cmim from y to x, splits the poles. The larger mirror pair
       adds gate capacitance on y.
     - fvf bench, row fvf_loop_pm, at 8 nA and 10 uA, loop opened at y by double
       injection: 68.4 degrees worst (ff_hot, 10 uA) in ``signoff run``.
   * - R2
     - Direct reading at 8 nA with the column at 0.5 and 2.5 V off typical: an
       uncascoded subtraction sink moves by several nA with the column level.
     - high
     - Both Ibias sinks cascoded from one bias (ncas), bottom devices of the
       same geometry at the same drain voltage (about 0.28 V).
     - direct bench at 8 and 20 nA, column at 0.5 and 2.5 V, row direct_reading:
       0.072 of the bound worst (ff_hot, 0.5 V) in ``signoff run``. The idle
       column current moves by 0.07 nA between the two levels at tt.
   * - R3
     - Mirror gain at 1 uA under mismatch with 50 um2 devices: 1.7 to 2.1 %
       sigma against 2 %.
     - high
     - M2 and M3 at 154 um2 each (48 um / 3.2 um, 4 fingers), W/L kept near 15.
       Cc of 1.7 pF holds the loop near 1.8 MHz with the extra capacitance at z.
     - mirror bench, 30 samples, row mirror_mismatch: 1.20 % sigma at tt; loop bench at 30 nA, row mirror_loop_pm: 72.6 degrees
       worst (ff_hot), in ``signoff run``.
   * - R4
     - PWM reading at every corner: pd on the input device whose drain is the
       first stage's high-impedance node kicks 7 to 10 fC back into pd.
     - medium
     - pd drives the inverting input on the diode side of the load; the delay is
       budgeted as its fit residue plus its spread.
     - pwm bench, row pwm_reading, and its comparator delay on the 30 nA ramp
       (td_ns): 30.1 ns at tt, 28.6 ns at ss_cold, 32.5 ns at ff_hot. The amp bench measured a
       kickback of 0.09 fC between crossing and firing.
   * - R5
     - Clocked channel frames run to saturation take 4 to 17 minutes a corner.
     - medium
     - Clocked frames end 256 counts after rst in the dark and about 20 us after
       the edge otherwise; saturation is shown on the RTL.
     - channel bench CPU time in the README; logic self-check saturation case
       (``make logic-test``).
   * - R6
     - A direct frame followed by a dim frame with a short rst: a counter that
       stops on the edge level stops at 0 to 2 and flags 1 nA as direct.
     - medium
     - The counter stops on the first rising synchronised edge after rst falls;
       rst is at least 8 clocks wide.
     - channel bench: a 10 uA frame then a 1 nA frame at an 8-clock rst reads
       1.0030 nA (count 1429) with the PWM flag in ``signoff run`` (row mode_flag);
       logic self-check case.
   * - R7
     - Direct reading at 8 to 24 nA under mismatch: M2 and M3 at 108 nA and the
       two Ibias sinks add an untrimmed offset of several nA sigma.
     - medium
     - Sinks at about 200 um2 in strong inversion; the offset is stated in the
       error budget from a 30-sample run.
     - ``make lowend`` and the own row direct_mismatch: 1.67 nA sigma at 8 nA;
       figures in the error budget. The row is not met and stands in the
       pending list.
   * - C1
     - Untrimmed mismatch at 8 nA: M2 and M3 in weak inversion and the sinks at
       gm/ID near 10 give about 1.6 nA sigma against the 1 nA bound, while no
       locked row runs the direct reading under mismatch.
     - high
     - Not fixed in this cut. The fix under study cancels the idle column current
       each frame with a subtraction sink that works as a current copier, sampled
       during reset.
     - own row direct_mismatch, 30 samples at 8, 20 and 30 nA, both column
       levels; pending.
   * - C2
     - A frame strobe before the comparator edge presents the running count, so a
       20 pA input in a 1 ms frame reads as about 67 pA, and valid was undefined.
     - medium
     - A strobe with no edge seen presents 2^19 - 1 with direct low; valid means
       the outputs were updated by a strobe and is cleared by rst.
     - own row dark_frame (count 524287 in the 256-count dark frame of the
       channel bench); logic self-check no-edge case.

Checked and found sound by the first review: the signal polarity of the direct
loop, the threshold count between T(30 nA) and T(8 nA) with margin, the 19-bit
counter against 5 pA at 70 C, the dark power, the reset charge injection spread,
pd leakage at 70 C, no false crossing in a dark frame, and a clean latch clear on
a reset in direct mode.
