* Wire load of every local net: the corner's cwire, scaled with the capacitors, doubled by wirex=2
.param wirex=1
.param cw={cwire*cscale*wirex}
