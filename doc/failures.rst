Design failures
===============

Each failure met while building the first cut of the channel, with its cause and
its fix. The figures come from ``signoff sim`` runs of the benches named, on the
schematic netlists.

Inductor break at y gave a false FVF phase margin
-------------------------------------------------
The first fvf bench opened the loop at y with a 1 GH inductor and injected through
a 1 F capacitor on the mirror side. The ideal source then drove the gates of M2
and M3 (about 0.5 to 0.7 pF), so the dominant pole left the loop. The bench read
about 19 degrees at 10 uA and found no crossing at 8 nA. The fvf and loop benches
now use Middlebrook's double injection: one AC run with a series voltage source
at the break, a second with a current injected there, combined into the loop gain.
Closed-loop peaking of the FVF without Cf agreed with the double injection and
not with the inductor break.

Operating point of the open-loop benches
----------------------------------------
The fvf and loop benches need the mode latch set. Newton's method from ngspice's
default start either failed or settled on the latch's metastable point (q and qb
both near 1.4 V) at 30 nA. A nodeset on the latch then gave a false state at 8 nA
(x at 1.66 V, out at 0 V), with a loop margin of 96 degrees instead of 81. The
nodeset was removed and every node has a 300 GOhm shunt (``rshunt=3e11``), which
draws about 10 pA against the 108 nA the loops carry. At 1 TOhm the case of 30 nA
with the column at 2.5 V still failed.

Time step too small at the comparator edge
------------------------------------------
With Gear integration and a long maximum step, three transient runs stopped at
the comparator edge with 'timestep too small, trouble with node vrst':

* pwm at 20 pA, tt, with a maximum step of tstop/4000 (1.35 us). The step is now
  capped at 200 ns.
* direct at 20 nA with the column at 2.5 V, tt, with a 50 ns maximum step. The
  step is now 5 ns.
* pwm at 20 pA, ff_hot, with the 200 ns cap, and again at 20 pA (tt) and 100 pA
  (ff_hot) once ``abstol=1e-14`` was set. The 1 pF that decoupled vrst behind its
  1 kOhm source was removed from the benches, after which every pwm point ran at
  tt and ff_hot. The pwm benches keep ``abstol=1e-14``, which suits the
  femtoampere leakage they must resolve.
* direct at 20 nA in 8 of 60 mismatch samples, and pwm_dim at tt, with the same
  message. The vrst node had no capacitance of its own besides the switch's
  junction. The channel now carries a 20 fF wire load on vrst and on vref, as the
  lines to the pixel will, and the runs complete.

Impact ionisation in the FVF sink cascode
-----------------------------------------
With the FVF's Ibias sink made of the bottom device and one cascode, about 2.9 V
fell across the cascode at ff_hot. Its impact-ionisation current (0.54 nA) added
to the sink and moved the subtraction offset by 0.45 nA against the 0.3 nA share.
A second cascode (MTF, gate on the M1 gate bias) halves that voltage. The column
sink has no room for it at a column level of 0.5 V, and does not need it there.

Bias devices longer than the model's range
-------------------------------------------
The bias diode, the M1 gate-bias copy and both Ibias sinks were single
sg13_hv_nmos devices of 4 um by 50 um, and the ncas diode 1 um by 40 um, while the
kit states its model for lengths up to 10 um. Each is now a series stack of 10 um
devices with common gates (five and four). The fvf block bench moved x by 40 uV,
the column currents by about 1 pA and the FVF phase margins by less than 0.01
degree, so the earlier figures stand, now inside the model's range.
