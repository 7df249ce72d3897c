* frame timing as the logic drives the channel, in clocks of the corner's fclk
* az of 360 clocks, because a sample that starts from an idle reset needs up to
* 16.3 us (ss_cold, column at 0.5 V) to come within 0.1 mV of hold's final value
.param naz=360 kstretch=4

* first reset after power-up, which also waits for the bias
.param nfirst=600
.param tclk={1/fclk}

* az starts low for one clock, before the logic's register is known, so
* that the operating point is found in pwm mode
.param tstart={tclk} taz={tstart+naz*tclk} trelease={taz+kstretch*tclk}

* edge to strobe, at least the column's settling within 0.1 nA (8.3 us worst in the
* settling bench), and the column reading's window, which ends at the strobe
.param tes=10u twin=1u

* early read of the column in the handover's tail, for the model's own row
.param tearly=2u twin_early=0.1u
