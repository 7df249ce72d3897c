Crossing corners
================

The locked corners pair slow with cold and low supply, and fast with hot and high
supply. The crossings pair them the other way, and the direct path's saturation
margins are taken at the lowest supply over both ends of the temperature range.
They are run once, outside CI, by ``make crossings JOBS=4`` with the configuration
signoff/crossings/channel.toml, on the extracted core with pd_reset and mode_switch
as schematics, and the margins on the schematic netlists (device operating points
need the schematic's device names). The figures below are from that run on this
revision (mirror pair 56 um / 2.8 um, M4 80 um / 0.5 um, cascodes at 0.5 um, M4's
gate behind the mode switch's pass gate).

Readings at the crossings
-------------------------

The fit made at typical is held fixed, as at the locked corners.

.. list-table::
   :header-rows: 1

   * - corner
     - PWM reading, worst error
     - direct reading, worst error over its bound (column 0.5 / 2.5 V)
     - lowest pd at the 10 uA handover (column 0.5 / 2.5 V)
     - channel: wrong flags, worst error over its bound
   * - ss_hot (ss, 3.0 V, 70 C)
     - 1.13 %
     - 0.375 / 0.109
     - 0.080 / 0.084 V
     - 0, 0.074
   * - ff_cold (ff, 3.6 V, 0 C)
     - 1.24 %
     - 0.125 / 0.356
     - 0.148 / 0.152 V
     - 0, 0.077

Saturation margins of the direct path
-------------------------------------

At 10 uA with a 3.0 V supply and the column source at 2.5 V (the column node sits
at 2.55 V behind the 5 kOhm source of the column ADC's input), in mV of
drain-source voltage above the saturation voltage, at the strobe, with S4 in
series. M2 and M3 are the shunt and copy devices, M1 the follower, M4 the
regulating device, MCS the column sink's cascode, and the fixed and held halves
the top devices of the column sink's two stacks of five. MTF, MCF and MBF are the
FVF's own sink: its top device, its cascode and the drain end of its stack of
five. The S4 and S1 columns are the voltage drops across the two switches.

.. list-table::
   :header-rows: 1

   * - corner
     - M1
     - M2
     - M3
     - M4
     - MCS
     - fixed half
     - held half
     - MTF
     - MCF
     - MBF
     - S4 drop
     - S1 drop
   * - tt, 0 C
     - 536
     - 63
     - 63
     - 114
     - 2158
     - 95
     - 90
     - 788
     - 886
     - 76
     - 8.5
     - 57.9
   * - tt, 70 C
     - 421
     - 64
     - 64
     - 61
     - 2110
     - 87
     - 82
     - 730
     - 931
     - 69
     - 9.7
     - 67.8
   * - ss, 0 C
     - 595
     - 56
     - 56
     - 117
     - 2169
     - 84
     - 79
     - 823
     - 806
     - 63
     - 10.3
     - 72.4
   * - ss, 70 C
     - 479
     - 58
     - 58
     - 63
     - 2121
     - 76
     - 71
     - 766
     - 852
     - 57
     - 11.6
     - 83.6
   * - ff, 0 C
     - 476
     - 70
     - 70
     - 110
     - 2149
     - 106
     - 100
     - 750
     - 969
     - 87
     - 7.2
     - 48.4
   * - ff, 70 C
     - 362
     - 71
     - 71
     - 57
     - 2101
     - 97
     - 92
     - 692
     - 1014
     - 81
     - 8.3
     - 57.4

Every device holds at least 50 mV at every corner: the least is M2 and M3 at
56 mV (ss, 0 C), then M4 at 57 mV (ff, 70 C) and the FVF's sink at 57 mV
(ss, 70 C). The design failure note "M4 out of saturation at 3.0 V and 70 C"
gives the sizes that brought M4 and the sink stacks over the margin.

The comparator delay on the 30 nA ramp is 39.1 ns at ss_hot and 32.8 ns at
ff_cold, within the error budget's 40 ns. The vrst excursion at the reset after
the channel's 10 uA frame is 23 mV at ss_hot and 53 mV at ff_cold. The channel's
threshold margins (counts between each frame's count and the handover threshold)
are 43 to 335 at ss_hot and 43 to 337 at ff_cold. Each of the channel's three decks
took 146 to 182 s of CPU at the crossings, with four runs side by side and
``make cputime`` beside them.
