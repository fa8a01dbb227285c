SSI DAC steering driver of half P
.include ../benches/timing.spice
.include ../benches/supplies.spice
.include ../benches/stimulus.spice

.options method=gear
.save v(xdut.xp.steer_out) v(xdut.xp.steer_vcm) v(xdut.xp.drain) v(xdut.xp.xdrive.on_high) v(xdut.xp.xdrive.off_high) @n.xdut.xp.xso.nsg13_lv_nmos[vth] @n.xdut.xp.xsc.nsg13_lv_nmos[vth]
.csparam stop={(periods+0.3)*ts}
.csparam start={(periods-0.5)*ts}
.csparam end={periods*ts}
.control
tran 10p $&stop 0 100p
let on = v(xdut.xp.steer_out)
let off = v(xdut.xp.steer_vcm)
let source = v(xdut.xp.drain)
let on_threshold = @n.xdut.xp.xso.nsg13_lv_nmos[vth]
let off_threshold = @n.xdut.xp.xsc.nsg13_lv_nmos[vth]
let difference = on - off

* make at the start of phase 2
meas tran on_rise_from when on=0.12 rise=1 from=$&start
meas tran on_rise_to when on=1.08 rise=1 from=$&start
meas tran off_fall_from when off=1.08 fall=1 from=$&start
meas tran off_fall_to when off=0.12 fall=1 from=$&start
meas tran make_time when difference=0 rise=1 from=$&start
meas tran make_crossing_v find on at=make_time
meas tran make_source_v find source at=make_time
meas tran make_threshold_v find on_threshold at=make_time

* break at the end of phase 2
meas tran off_rise_from when off=0.12 rise=1 from=$&end
meas tran off_rise_to when off=1.08 rise=1 from=$&end
meas tran on_fall_from when on=1.08 fall=1 from=$&end
meas tran on_fall_to when on=0.12 fall=1 from=$&end
meas tran break_time when difference=0 fall=1 from=$&end
meas tran break_crossing_v find off at=break_time
meas tran break_source_v find source at=break_time
meas tran break_threshold_v find off_threshold at=break_time

let on_rise_ns = (on_rise_to - on_rise_from) * 1e9
let off_fall_ns = (off_fall_to - off_fall_from) * 1e9
let off_rise_ns = (off_rise_to - off_rise_from) * 1e9
let on_fall_ns = (on_fall_to - on_fall_from) * 1e9
* sense nodes, which must stay inside the rails
meas tran on_sense_peak max v(xdut.xp.xdrive.on_high) from=$&start
meas tran off_sense_peak max v(xdut.xp.xdrive.off_high) from=$&start
let sense_peak_v = max(on_sense_peak, off_sense_peak)

let make_delay_ns = (make_time - start) * 1e9
let break_delay_ns = (break_time - end) * 1e9
print on_rise_ns off_fall_ns off_rise_ns on_fall_ns make_delay_ns break_delay_ns sense_peak_v
print make_crossing_v make_source_v make_threshold_v break_crossing_v break_source_v break_threshold_v
.endc
.end
