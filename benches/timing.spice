* frame timing as the logic drives the channel, in clocks of the corner's fclk
.param naz=200 kstretch=4
.param tclk={1/fclk}
.param taz={naz*tclk} trelease={(naz+kstretch)*tclk}

* edge to strobe, and the column reading's window, which ends at the strobe
.param tes=20u twin=5u
