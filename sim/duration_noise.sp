SSI DAC transient noise of M1 and the pulse charge
.include ../benches/timing.spice
.include ../benches/supplies.spice
.include ../benches/stimulus.spice

* the charge deck over noise_periods periods with the noise sources of the two units of M1 alone,
* INOISE_M1 and INOISE_M1S, whose currents are written beside the output current
.options method=gear reltol=1e-4
.csparam stop={(noise_periods+0.3)*ts}
.save i(voutp) @inoise_m1[current] @inoise_m1s[current]
.control
set wr_singlescale
set wr_vecnames
alterparam periods={noise_periods}
reset
tran 10p $&stop 0 1n
let iout = -i(voutp)
let noise_m1 = @inoise_m1[current]
let noise_m1s = @inoise_m1s[current]
wrdata duration_noise.txt iout noise_m1 noise_m1s
.endc
.end
