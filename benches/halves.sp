SSI DAC charge of both halves
.include timing.spice
.include supplies.spice
.include stimulus.spice

* the steps of the charge deck, with both halves pulsing into their own outputs. One sample of 4,200
* at ss_bcs and 27 C stopped on a time step too small for IREF at the phase-end edge, and a current
* tolerance of 0.1 pA in place of 1 pA carries it through. The deck has no shunt to ground, which
* with the pull-down of a1 left one sample at tt and -40 C without an operating point.
.options method=gear reltol=1e-4 abstol=1e-13
.csparam stop={(periods+0.3)*ts}
.control
set wr_singlescale
set wr_vecnames
alterparam steer_n=1
reset
tran 10p $&stop 0 1n
let ioutp = -i(voutp)
let ioutn = -i(voutn)
let ivref = -i(vref)
wrdata halves.txt ioutp ioutn ivref
.endc
.end
