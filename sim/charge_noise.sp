SSI DAC transient noise of the pulse charge
.include ../benches/timing.spice
.include ../benches/supplies.spice
.include ../benches/stimulus.spice

* the steps of the charge deck over noise_periods periods, with the noise sources that the
* measurement code gives
.options method=gear reltol=1e-4
.csparam stop={(noise_periods+0.3)*ts}
.control
set wr_singlescale
set wr_vecnames
alterparam periods={noise_periods}
reset
tran 10p $&stop 0 1n
let iout = -i(voutp)
wrdata charge_noise.txt iout
.endc
.end
