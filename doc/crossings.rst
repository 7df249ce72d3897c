Crossing corners
================

The locked corners pair slow with cold and low supply, and fast with hot and high
supply. The crossings pair them the other way, and the direct path's saturation
margins are taken at the lowest supply over both ends of the temperature range.
They are run once, outside CI, by ``make crossings`` with the configuration
signoff/crossings/channel.toml, on the extracted core with pd_reset and mode_switch
as schematics, and the margins on the schematic netlists (device operating points
need the schematic's device names).

Readings at the crossings
-------------------------

The fit made at typical is held fixed, as at the locked corners.

.. list-table::
   :header-rows: 1

   * - corner
     - PWM reading, worst error
     - direct reading, worst error over its bound (column 0.5 / 2.5 V)
     - lowest pd at the 10 uA handover
     - channel: wrong flags, worst error over its bound
   * - ss_hot (ss, 3.0 V, 70 C)
     - 1.17 %
     - 0.343 / 0.016
     - 0.080 V
     - 0, 0.079
   * - ff_cold (ff, 3.6 V, 0 C)
     - 1.27 %
     - 0.152 / 0.299
     - 0.148 V
     - 0, 0.044

Saturation margins of the direct path
-------------------------------------

At 10 uA with a 3.0 V supply and the column source at 2.5 V (the column node sits
at 2.55 V behind the 5 kOhm source of the column ADC's input), in mV of
drain-source voltage above the saturation voltage, at the strobe. M2 and M3 are the
shunt and copy devices, M1 the follower, MCS the column sink's cascode, and the
sink rows are the top devices of the column sink's fixed and held halves and of
the FVF's own sink, each the drain end of a stack of five.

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
     - FVF sink
     - S4 drop
     - S1 drop
   * - tt, 0 C
     - 523
     - 93
     - 93
     - 40
     - 2200
     - 57
     - 51
     - 49
     - 8.5
     - 59
   * - tt, 70 C
     - 407
     - 100
     - 100
     - -22
     - 2148
     - 52
     - 47
     - 45
     - 9.7
     - 70
   * - ss, 0 C
     - 583
     - 87
     - 87
     - 42
     - 2198
     - 58
     - 53
     - 50
     - 10.3
     - 74
   * - ss, 70 C
     - 465
     - 94
     - 94
     - -21
     - 2146
     - 54
     - 49
     - 47
     - 11.6
     - 86
   * - ff, 0 C
     - 463
     - 101
     - 101
     - 37
     - 2203
     - 55
     - 49
     - 48
     - 7.2
     - 50
   * - ff, 70 C
     - 347
     - 107
     - 107
     - -25
     - 2151
     - 50
     - 45
     - 44
     - 8.3
     - 59

M4 misses the 50 mV margin everywhere at this supply and is out of saturation at
70 C. The drain ends of the long sink stacks sit near 50 mV, which is their
design point as one long device, and at four of the six corners below it. Both
stand as one open item in the pending list, and M4 has a design failure note.

The comparator delay on the 30 nA ramp is 40.7 ns at ss_hot and 34.2 ns at
ff_cold. The vrst excursion at the reset after the channel's 10 uA frame is 24 mV
at ss_hot and 49 mV at ff_cold. Each of the channel's three decks took 183 to 241 s
of CPU at the crossings.
