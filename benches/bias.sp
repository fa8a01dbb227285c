SSI DAC bias bench
.include timing.spice
.include supplies.spice
.include stimulus.spice

.options method=gear reltol=1e-4
.csparam stop={(periods+0.3)*ts}
.control
set wr_singlescale
set wr_vecnames

alterparam iref_step={-bias_step}
reset
tran 10p $&stop 0 1n
let iout = -i(voutp)
wrdata bias_low.txt iout

alterparam iref_step={bias_step}
reset
tran 10p $&stop 0 1n
let iout = -i(voutp)
wrdata bias_high.txt iout
.endc
.end
