SSI DAC steering bench
.include timing.spice
.include supplies.spice
.include stimulus.spice

.options method=gear
.csparam stop={(periods+0.3)*ts}
.control
set wr_singlescale
set wr_vecnames

alterparam crossing={-crossing_shift}
reset
tran 10p $&stop 0 100p
let iout = -i(voutp)
let ivdd = -i(vdd)
let ivref = -i(vref)
let ivcm = -i(vcm)
wrdata steering_early.txt iout ivdd ivref ivcm

alterparam crossing={crossing_shift}
reset
tran 10p $&stop 0 100p
let iout = -i(voutp)
let ivdd = -i(vdd)
let ivref = -i(vref)
let ivcm = -i(vcm)
wrdata steering_late.txt iout ivdd ivref ivcm
.endc
.end
