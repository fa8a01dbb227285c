SSI DAC pulse charge
.include timing.spice
.include supplies.spice
.include stimulus.spice

* the trim search needs only the charge. These steps gave it within 0.002 % of the pulse bench at
* tt and 27 C, in a quarter of the time.
.options method=gear reltol=1e-4
.csparam stop={(periods+0.3)*ts}
.control
set wr_singlescale
set wr_vecnames
tran 10p $&stop 0 1n
let iout = -i(voutp)
wrdata charge.txt iout
.endc
.end
