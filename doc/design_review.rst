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
       as separate decks (three, and four since the az of 360 clocks;
       scripts/channel_frames.tcl) and prints the figures of their joined
       records.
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
       the 10 uA frame it is 22 mV at tt, 25 mV at ss_cold and 41 mV at ff_hot.
       After the dark frame, where no edge has fired, it is still 15.4 mV at tt,
       so not all of the kick comes from a reset in direct mode.

Checked and found sound by the first review: the signal polarity of the direct
loop, the threshold count between T(30 nA) and T(8 nA) with margin, the 19-bit
counter against 5 pA at 70 C, the dark power, the reset charge injection spread,
pd leakage at 70 C, no false crossing in a dark frame, and a clean latch clear on
a reset in direct mode.

The drawn core, the model and the logic
---------------------------------------

The drawn core, the model, the logic and the benches were reviewed with simulations
at corners and column levels that no locked row uses, and the plan's layout section
was read once more with the repairs. Figures are from the signoff run of the
clean-clone ``.ci/run`` of 53e6c55 unless another run is named. F1 and F2 concern the
floorplan of a column of channels and are left to that drawing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - Model agreement judged with the column at 1.5 V only: at ss_cold with the
       column at 0.5 V the model read 12 nA 1.16 of the bound away.
     - high
     - The model takes the column voltage. Gain and residue are measured by the
       direct-path bench with the column at 0.5 and at 2.5 V at each corner, and
       interpolated between.
     - row model_agreement, judged at 12 nA to 10 uA with the column at both
       ends: 0.035 at tt, 0.071 at ss_cold, 0.037 at ff_hot (PWM at 12 nA;
       the direct points alone 0.024), signoff run of the clean-clone
       ``.ci/run`` of 53e6c55.
   * - E2
     - The planted wiring slip never fires at ff_hot, and the benches stopped with
       an error instead of a value.
     - high
     - A frame with no edge is a dark record (2^19 - 1, direct low) in every deck
       and in the model's testbench, read by value. The fit leaves dark records
       out.
     - fault wiring_slip, model_agreement by value at every corner: 25010 of
       the bound at tt, 25009 at ss_cold, 25014 at ff_hot (the slipped channel
       reads about 0 A for 10 uA with the column at 0.5 V).
   * - E3
     - The model's column time constant was timed from a bench's own input ramp,
       so the model settled in under 1 us and the channel in about 8 us.
     - high
     - The settling bench for the model times the column from the channel's own
       edge: a pulse while x recovers, then a fast tail scaled as 1 / (Ibias +
       Iph) and a slow tail of about 2.1 us. The model bench reads the column
       1.9 to 2 us after the edge as well as at the strobe.
     - own row model_early: 0.364 at tt, 0.157 at ss_cold, 0.766 at
       ff_hot. Three attempts are in the design failures (Model's column early
       in the handover's tail).
   * - E4
     - The logic bench's dim frame after a 10 uA frame cannot fail for an analog
       reason, because the model keeps no state between frames.
     - medium
     - The check is named counter_restart_after_bright and tests the counter's
       restart. The channel and sample benches run what a bright frame leaves on
       transistors.
     - logic bench, 0 failures of 219 checks; channel bench, 3.5 nA frame after
       the 10 uA frame at the minimum rst width, rows mode_flag and function.
   * - E5
     - CH's top plate lay open to TopMetal2 lines above it, and hold's switch
       diffusion to light.
     - high
     - A vss TopMetal2 plate over CH and every hold diffusion, fed from the
       bottom plate, with fill blocked. The own rule script rules/hold_shield.drc
       flags a MIM top plate or diffusion on hold without vss TopMetal2 above it.
     - ``make rules`` on every drawn block; fault dropped_hold_shield caught by it
       (core configuration); own row hold on the shielded extraction, column at 1.5 V: 0.127
       at tt, 0.004 at ss_cold, 0.654 at ff_hot.
   * - E6
     - Loosely packed cells: devices fill 25 to 61 % of the blocks.
     - medium
     - Not made in this revision. The compaction (MIM capacitors over devices,
       the resistor folded) belongs to the drawing of the whole channel, and
       must take F3 with it.
     - areas in the datasheet's drawn-block table.
   * - E7
     - The 8 nA reading fell 0.41 to 0.44 nA from a 0.5 V to a 2.5 V column,
       through 0.24 fF between w and hold.
     - medium
     - w walled off from hold by vss metal on every layer it passes (0.025 fF
       left). A quarter to a third of what remained was a sample that had not
       settled by the end of a 260-clock az at a column end, so az is now 360
       clocks (design
       failures, Sample not settled at a column end). The direct bench prints
       the shift at every corner, and the low end under mismatch also runs at
       ff_hot with the column at 2.5 V.
     - direct bench, column_shift_na: 0.138 nA at tt, 0.148 nA at
       ss_cold, 0.170 nA at ff_hot, against an aim of 0.1 nA (open item
       column_shift_8n); own row direct_mismatch_hot: 0.591 of the bound worst of 30 samples.
   * - E8
     - At az's fall the sample switch opened before the amplifier left
       regulation by gate depth alone (1.4 to 1.9 ns).
     - medium
     - The pull-up that releases the slow and late chain is gated from the
       sample line itself, so the release cannot start while sample is high.
     - own row sample_order (az phases after a supply ramp and after a 10 uA
       frame): the fall margin is 3.00, 3.65 and 2.69 ns at tt,
       ss_cold and ff_hot.
   * - E9
     - At az's rise the pre-charge and sample switches overlapped by 1.7 to
       3.0 ns, and by up to 53 ns after a supply ramp.
     - low
     - Not as the review asked: charge as a weak third input of the sample gate
       cost the operating point in mismatch runs (design failures, operating
       point lost after the sample interlock). The charge nor's late input is
       widened instead, so charge is below the hold level before sample rises;
       the order rests on timing, which the row below checks at every corner.
     - own row sample_order, rise margin 8.73, 7.83 and 10.99 ns;
       fault slow_charge_release (that input back at its old width), caught by
       sample_order at every corner.
   * - E10
     - The vrst kick after a dim direct frame is larger than after the 10 uA
       frame that the documents quoted.
     - low
     - The channel bench watches vrst at the reset after every frame and prints
       the largest kick with its frame.
     - channel bench, vrst_kick_mv: 26.96 mV (after the 33 nA frame) at tt, 25.07 mV (after the 10 uA frame) at ss_cold,
       47.75 mV (after a 3.5 nA frame) at ff_hot.
   * - E11
     - A clean-clone CI took 41 minutes on 8 cores.
     - high
     - PWM and direct decks stop at the edge or after their read, coarse steps
       before the release, the channel and model decks side by side, the longest
       rows first.
     - README, CI time: 1486.4 s (24.8 minutes) on 8 cores, 1337.6 s with the
       260-clock az (clean-clone ``.ci/run`` of b2b0a36).
   * - F3
     - A vss Metal4 screen under the Miller capacitor would load out with about
       78 fF in comparator mode and slow the comparator.
     - medium
     - No screen was drawn under the Miller capacitor. The compaction that
       proposed it is not made (E6).
     - core row amp_delay on the extracted amplifier: 39.25 ns worst (ff_hot), against 40 ns.
   * - F4
     - Lines on lower metals that move after the sample opens can pass hold.
     - medium
     - vss walls and plates around hold in the mirror. The extracted capacitance
       to hold of the mirror's own lines is stated in the datasheet. late and
       edge are made in the mode switch, which is not drawn yet, so their
       placement beside the sampler and their capacitance to hold come with the
       channel's drawing.
     - datasheet, Hold node shield.
   * - F5
     - Judging the locked model agreement at an early read would fail it for a
       time the datasheet does not allow.
     - medium
     - model_agreement is judged at the stated minimum edge-to-strobe time at
       both column ends. The early read is the own row model_early with the same
       bound.
     - rows model_agreement and model_early (E1, E3).
