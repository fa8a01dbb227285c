SSI DAC charge balance of the top plate of half P
.include ../../benches/timing.spice
.include ../../benches/supplies.spice
.include ../../benches/stimulus.spice

.options method=gear
.save @n.xdut.xp.xmc.nsg13_lv_pmos[ids] @n.xdut.xp.xm1.nsg13_lv_nmos[ids]
.csparam stop={(periods+0.3)*ts}
.control
set wr_singlescale
set wr_vecnames
tran 10p $&stop 0 100p
let charging = @n.xdut.xp.xmc.nsg13_lv_pmos[ids]
let discharge = @n.xdut.xp.xm1.nsg13_lv_nmos[ids]
wrdata balance.txt charging discharge
.endc
.end
