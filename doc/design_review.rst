Design review
=============

The plan of the channel was reviewed before circuit design by reviewers who had no
part in it, working concrete cases through it by hand, and it was read once more
later for two further cases. Each finding below failed in a case that the review
could show. The table gives the case, its severity, the fix made to the plan or
the circuit, and the test or run that covers it. Figures in this first table are from the schematic
netlists of the first cut, except C1; the run that made each is named.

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
     - The idle column current is sampled in every reset (az) by a cascoded
       sink whose held half keeps its gate on a 0.5 pF hold capacitor, with the
       amplifier regulating the idle mirror as in direct mode, and subtracted
       while reading.
     - own row direct_mismatch, 30 samples at 8, 20 and 30 nA, column at 0.5 and
       2.5 V, extracted core: 0.814 of the bound worst of 60 runs (``signoff run``),
       against 4.15 before the sample.
   * - C2
     - A frame strobe before the comparator edge presents the running count, so a
       20 pA input in a 1 ms frame reads as about 67 pA, and valid was undefined.
     - medium
     - A strobe with no edge seen presents 2^19 - 1 with direct low; valid means
       the outputs were updated by a strobe and is cleared by rst.
     - own row dark_frame (count 524287 in the 256-count dark frame of the
       channel bench); logic self-check no-edge case.

The idle-current sample and the first cut's review
--------------------------------------------------

The sample was reviewed before it was built, and the first cut was reviewed with
short simulations. Figures are from the extracted core (amp, fvf and mirror) with
pd_reset and mode_switch as schematics, from ``signoff run signoff/channel.toml``
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - First frame after power-up: az counted from rst's rise is unknown, and the
       hold capacitor starts at 0 V, so a 1 uA first frame reads about 9 % high.
     - high
     - az and rst_pd are registers of rst, defined after one clock. The hold node
       is pre-charged from nbias at az's rise, and the ramp that ends the
       pre-charge is discharged from nbias, so it waits for the bias. The
       minimum first reset after power-up is 600 clocks (30 us).
     - sample bench (``make budget``): the hold node settles 25.5 to 25.9 us
       after power-up at tt, ss_cold and ff_hot; startup row 0.280 of the bound
       worst with a 600-clock first reset; logic self-check (``make logic-test``).
   * - S2
     - CPU time of the clocked channel deck with an az phase before each frame.
     - medium
     - Dim frames at 3.5 nA. The channel bench is a command that runs its frames
       as three decks (scripts/channel_frames.tcl) and prints the figures of
       their joined records.
     - CPU-time table in the README.
   * - S3
     - Charge of the sample switch onto the hold node.
     - medium
     - Minimum switch with a full-size dummy, both driven between vss and vsw
       (two NMOS diode drops, 1.51 to 1.75 V over the corners) rather than vdd,
       and a held half of 0.5 uS.
     - sample bench (``make budget``): a step of 0.45 mV at ss_cold, 0.50 mV at
       tt and 0.56 mV at ff_hot when the switch opens, about 0.25 nA with a
       spread of 0.03 nA; own row direct_mismatch.
   * - S4
     - Sampled noise of the held sink, invisible to transient benches.
     - medium
     - The held half carries half the sink current, so its gm is about 0.5 uS.
     - sample_noise bench (``make budget``), a .noise estimate of the az
       configuration: 0.117 to 0.121 nA rms over the three corners, mostly the
       channel noise of M2 and M3 on the core before D3's fix (Error budget,
       Direct reading).
   * - D1
     - Leakage into pd at ff_hot, pd at 1.6 V: 0.49 to 0.55 pA, mostly S1's
       PMOS and the pd side of S2.
     - high
     - S1's NMOS removed and S1 made a series pair whose middle is held at vrst
       in PWM mode. The PMOS on pd and inn sit in a well switched between vrst
       (PWM) and vdd (az and direct), and their off gates are driven to vrst plus
       one source-gate drop instead of vdd.
     - leakage bench at ff_hot (``signoff sim``): 0.198 pA at 1.5 V, -0.025 pA at
       2.7 V, 0.063 pA averaged over 1.5 to 2.7 V, against 0.73, 0.05 and 0.26 pA
       before; open item pd_leakage_ff_hot.
   * - D2
     - pd and x fall to about -0.4 V at the 10 uA handover.
     - high
     - An NMOS clamp from vdd to pd with its gate on ncas, and a slew boost that
       pulls y down while x is far below vdd.
     - own row pd_undershoot, direct bench at every corner and both column
       levels: 0.101 V lowest (ss_cold, 0.5 V).
   * - D3
     - M4 short of saturation at 3.0 V, 70 C, 10 uA, column at 2.5 V.
     - medium
     - M2 and M3 at W/L 20, M4 of 80 um, the FVF's gate bias diodes 6 um long so
       that x sits higher, and the three sink cascodes at 0.5 um length. M4's
       wider gate slowed the comparator to 42.1 ns at ff_hot, so a pass gate in
       the mode switch now connects out to M4's gate only while the amplifier
       regulates, and holds the gate at vss in PWM mode.
     - margins bench (``make crossings``, Crossing corners): every device of
       the direct path 56 mV or more above its saturation voltage at 3.0 V, 0
       and 70 C, all three processes, on the schematic (least M2 and M3, ss,
       0 C). Comparator bench (``make budget``): 35.2, 34.1 and 36.6 ns at tt,
       ss_cold and ff_hot.
   * - D4
     - The column is 0.18 nA off 2 us after a slow-corner edge.
     - medium
     - A minimum edge-to-strobe time of 10 us, stated in the README; the direct
       and channel benches read 9 to 10 us after the edge.
     - settling bench: the column is within 0.1 nA of its final value 8.6 us
       after the edge at worst (ff_hot, ``make budget``), at 8 nA, 30 nA, 1 uA and 10 uA,
       both column levels, three corners (``signoff sim``).
   * - D5
     - The startup bench took a glitch during the ramp as the edge.
     - medium
     - The edge is measured after rst_pd's release, edge is checked low just
       before it, and a PWM (1 nA) and a direct (1 uA) first frame are read.
     - rows startup (0.280 of the bound worst) and startup_edge (0 at every
       corner).
   * - D6
     - No channel frame near the threshold, so a wrong flag at 30 nA went unseen.
     - medium
     - Frames at 7.5 and 33 nA, dim frames at 3.5 nA, and each count's margin to
       the threshold printed.
     - channel bench, row mode_flag: no wrong flag at any corner, counts 43 to
       337 away from the threshold of 90.
   * - D7
     - Budget figures from block decks fixed at tt.
     - medium
     - The budget benches run through signoff at tt, ss_cold and ff_hot, and
       ``make budget`` prints every figure of the error budget with its run.
     - ``make budget``, Error budget.
   * - D8
     - First frame after a fast power-up: the bias takes 8 to 18 us, and an
       unbiased amplifier sets the latch at rst's fall.
     - high
     - The latch's set path has a series NMOS on nbias, so an unbiased amplifier
       cannot set it. The first reset after power-up is at least 600 clocks,
       which covers the bias and the first sample. The startup bench feeds the
       bias from a PMOS mirror on vdd and ramps every level in 1 us.
     - startup bench at every corner, rows startup and startup_edge.
   * - D9
     - A reset in direct mode turns the reset switch on before S1 opens, so the
       FVF drives vrst.
     - low
     - The reset switch is driven by rst_sw, rst_hv gated by direct_b, so it
       closes only after the latch is cleared and S1 is open.
     - channel bench, figure vrst_kick_mv, the largest vrst excursion over the
       resets after every frame: 27.0 mV at tt (after 3.5 nA), 25.0 mV at
       ss_cold (after 10 uA) and 47.7 mV at ff_hot (after 33 nA), from
       ``signoff sim signoff/channel.toml channel`` at revision dae48ad. After
       the 10 uA frame it is 22 mV at tt, 25 mV at ss_cold and 41 mV at ff_hot,
       the charge of pd taken back from x's level through the reset switch.

Checked and found sound by the first review: the signal polarity of the direct
loop, the threshold count between T(30 nA) and T(8 nA) with margin, the 19-bit
counter against 5 pA at 70 C, the dark power, the reset charge injection spread,
pd leakage at 70 C, no false crossing in a dark frame, and a clean latch clear on
a reset in direct mode.
