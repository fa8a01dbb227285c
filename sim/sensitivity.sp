pulse charge of half P per mV of threshold shift in M1, M3 and M5, tt and -40 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp -40
.param vdd=1.2
.include ssi_dac.spice
.include timing.spice
.include supplies.spice
.include stimulus.spice
.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=1

.options method=gear reltol=1e-5 chgtol=1e-18
.csparam stop={(periods+0.3)*ts}
.control
set wr_singlescale
set wr_vecnames
set num_threads=1

tran 10p $&stop 0 100p
let iout = -i(voutp)
wrdata sensitivity_nominal.txt iout

alter @n.xdut.xp.xm1.nsg13_lv_nmos[delvto] = 1m
tran 10p $&stop 0 100p
let iout = -i(voutp)
wrdata sensitivity_xm1.txt iout
alter @n.xdut.xp.xm1.nsg13_lv_nmos[delvto] = 0

alter @n.xdut.xp.xm3.nsg13_lv_nmos[delvto] = 1m
tran 10p $&stop 0 100p
let iout = -i(voutp)
wrdata sensitivity_xm3.txt iout
alter @n.xdut.xp.xm3.nsg13_lv_nmos[delvto] = 0

alter @n.xdut.xp.xm5.nsg13_lv_nmos[delvto] = 1m
tran 10p $&stop 0 100p
let iout = -i(voutp)
wrdata sensitivity_xm5.txt iout
alter @n.xdut.xp.xm5.nsg13_lv_nmos[delvto] = 0
.endc
.end
