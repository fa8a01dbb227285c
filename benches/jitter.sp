SSI DAC jitter bench
.include timing.spice
.include supplies.spice
.include stimulus.spice

* default tolerances move the 1 ns charge step by several percent. Steps of at most 1 ns gave the
* same step within 0.05 % of steps of 100 ps at ff_wcs and 125 C, in half the time.
.options method=gear reltol=1e-5 chgtol=1e-18
.csparam stop={(periods+0.3)*ts}
.control
set wr_singlescale
set wr_vecnames

alterparam shift={-jitter_shift}
reset
tran 10p $&stop 0 1n
let iout = -i(voutp)
wrdata jitter_early.txt iout

alterparam shift=0
reset
tran 10p $&stop 0 1n
let iout = -i(voutp)
wrdata jitter_nominal.txt iout

alterparam shift={jitter_shift}
reset
tran 10p $&stop 0 1n
let iout = -i(voutp)
wrdata jitter_late.txt iout
.endc
.end
