Transfer and loop sweeps
========================

The datasheet's curves are the reading of both modes over the whole input range and
the gain of the two feedback loops in direct mode, at the three locked corners tt,
ss_cold and ff_hot. They are run once, outside CI, by ``make sweep`` with the
configuration signoff/sweep/channel.toml. It holds the corners of
signoff/channel.limits.toml unchanged and the layout keys of the core, so amp, fvf
and mirror are simulated from their extracted layouts (capacitance only), with
pd_reset and mode_switch as schematics. The benches are the ones CI runs
(benches/pwm.sp, direct.sp, loop.sp and fvf.sp). With the parameter sweep set to 1
by the configuration's corners, they take the longer lists of inputs below, and the
loop benches write the whole loop gain with wrdata. With sweep at its default of 0,
every bench runs and prints exactly as before.

Readings are judged against the fit of fit/constants.tcl, made at tt, with the
procedures of scripts/reading.tcl: PWM I = (1/T - b_pwm)/a_pwm, direct I =
a_dir * Icol + b_dir.

.. list-table::
   :header-rows: 1

   * - bench
     - inputs at each corner
     - runs
     - wall time
   * - pwm
     - 5, 10, 20, 50, 100, 200 and 500 pA, 1, 2, 5, 10, 20 and 30 nA
     - 3
     - 1017 s
   * - direct
     - 8, 20, 50, 100, 200 and 500 nA, 1, 2, 5 and 10 uA, column at 0.5 and 2.5 V
     - 6
     - 386 s
   * - loop (mirror)
     - 30 nA and 10 uA, column at 0.5 and 2.5 V, 100 Hz to 1 GHz
     - 12
     - 13 s
   * - fvf
     - 8 nA and 10 uA, 100 Hz to 1 GHz
     - 6
     - 12 s

The figures below are from one ``make sweep`` at revision 2dc069873711, started at
2026-12-24 14:57:42 UTC with ``-j 3`` (three ngspice runs side by side, one thread
each). It took 1428 s (23.8 minutes) of wall time. Every planned point has its record, and no
run failed. ``make plots`` drew the plots from its tables.

Tables
------

``make sweep`` leaves its tables in build/sweep, written by scripts/sweep_tables.tcl
from the runs' logs, which ``make sweep-tables`` can remake without simulating.

.. list-table::
   :header-rows: 1

   * - file
     - columns
   * - pwm_CORNER.dat
     - input current, T, reading, error in % of reading, error over 5 % of reading, status
   * - direct_CORNER.dat
     - input current, column level, Icol, reading, error, error over its bound, status
   * - curves/LOOP_CORNER_INPUT[_COLUMN].dat
     - frequency, loop gain in dB, phase in deg
   * - margins.dat
     - unity-gain frequency, phase margin and gain margin of each curve
   * - worst.dat
     - worst error over its limit of each mode and corner
   * - run.txt
     - revision, corners, start and wall time of each bench

A point whose run failed is kept in its table with the status failed, and the
tables step then exits non-zero. The phase in the curve files is written on the
branch of the phase margin, so that the margin is 180 deg plus the phase at the
unity-gain frequency.

Readings
--------

The PWM limit is 5 % of reading from 20 pA to 30 nA, and the direct limit is the
larger of 5 % of reading and 1 nA from 8 nA to 10 uA. The direct column gives the
worst of both column levels.

.. list-table::
   :header-rows: 1

   * - corner
     - PWM, worst error over its limit
     - at
     - direct, worst error over its bound
     - at
   * - tt
     - 0.227 (1.13 %)
     - 30 nA
     - 0.227
     - 8 nA, column at 0.5 V
   * - ss_cold
     - 0.164 (0.82 %)
     - 30 nA
     - 0.385
     - 8 nA, column at 0.5 V
   * - ff_hot
     - 0.296 (1.48 %)
     - 30 nA
     - 0.432
     - 20 nA, column at 2.5 V

Below 20 pA the specification has only the stretch row pwm_dim (10 % of reading at
5 pA, at 70 C). The errors at 5 pA are -2.42 % at tt, -2.12 % at ss_cold and
-3.85 % at ff_hot, and at 10 pA -0.95, -0.63 and -1.80 %.

.. figure:: sweep_transfer.png

   Reading against input current, both modes at the three corners.

.. figure:: sweep_error.png

   Reading error in % of reading, with the PWM limit and the direct bound.

Loop margins
------------

The margins are read off the curves as the loop benches read them: the phase
margin at the first falling crossing of 0 dB, and the gain margin at the first
crossing of -180 deg above it. None means that the phase stays above -180 deg up
to 1 GHz. The limits are at least 55 deg for the mirror loop and at least 45 deg
for the FVF loop.

.. list-table::
   :header-rows: 1

   * - loop
     - input
     - column
     - corner
     - unity-gain frequency
     - phase margin
     - gain margin
   * - mirror
     - 30 nA
     - 0.5 V
     - tt
     - 1.82 MHz
     - 72.2 deg
     - 17.8 dB
   * - mirror
     - 30 nA
     - 2.5 V
     - tt
     - 1.81 MHz
     - 72.3 deg
     - 17.8 dB
   * - mirror
     - 10 uA
     - 0.5 V
     - tt
     - 1.90 MHz
     - 81.9 deg
     - 17.8 dB
   * - mirror
     - 10 uA
     - 2.5 V
     - tt
     - 1.89 MHz
     - 82.0 deg
     - 17.9 dB
   * - mirror
     - 30 nA
     - 0.5 V
     - ss_cold
     - 1.78 MHz
     - 80.2 deg
     - none
   * - mirror
     - 30 nA
     - 2.5 V
     - ss_cold
     - 1.77 MHz
     - 80.3 deg
     - none
   * - mirror
     - 10 uA
     - 0.5 V
     - ss_cold
     - 1.84 MHz
     - 89.5 deg
     - none
   * - mirror
     - 10 uA
     - 2.5 V
     - ss_cold
     - 1.82 MHz
     - 89.5 deg
     - none
   * - mirror
     - 30 nA
     - 0.5 V
     - ff_hot
     - 1.79 MHz
     - 67.6 deg
     - 14.3 dB
   * - mirror
     - 30 nA
     - 2.5 V
     - ff_hot
     - 1.79 MHz
     - 67.7 deg
     - 14.3 dB
   * - mirror
     - 10 uA
     - 0.5 V
     - ff_hot
     - 1.90 MHz
     - 77.9 deg
     - 14.1 dB
   * - mirror
     - 10 uA
     - 2.5 V
     - ff_hot
     - 1.89 MHz
     - 78.0 deg
     - 14.1 dB
   * - FVF
     - 8 nA
     - -
     - tt
     - 0.68 MHz
     - 80.3 deg
     - none
   * - FVF
     - 10 uA
     - -
     - tt
     - 7.16 MHz
     - 69.0 deg
     - none
   * - FVF
     - 8 nA
     - -
     - ss_cold
     - 0.76 MHz
     - 79.9 deg
     - none
   * - FVF
     - 10 uA
     - -
     - ss_cold
     - 7.61 MHz
     - 71.3 deg
     - none
   * - FVF
     - 8 nA
     - -
     - ff_hot
     - 0.58 MHz
     - 80.8 deg
     - none
   * - FVF
     - 10 uA
     - -
     - ff_hot
     - 6.49 MHz
     - 67.0 deg
     - none

.. figure:: sweep_loop_mirror.png

   Mirror loop gain and phase, column at 0.5 V. The curves at 2.5 V are in the
   tables.

.. figure:: sweep_loop_fvf.png

   FVF loop gain and phase.

Plots
-----

The PNG files in doc (sweep_transfer.png, sweep_error.png, sweep_loop_mirror.png
and sweep_loop_fvf.png) are generated by ``make plots`` from the tables in
build/sweep. scripts/sweep_plots.tcl writes each plot as SVG and converts it with
ImageMagick's ``magick``. The target fails when magick is missing. Each plot names
the revision of the run that made its data.
