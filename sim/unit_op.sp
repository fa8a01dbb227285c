mirror units at 1 uA each, diode-connected, and one MIM unit
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ

Xn gn gn 0 0 sg13_lv_nmos w=2u l=2u ng=1
In 0 gn 1u
Xp gp gp vdd vdd sg13_lv_pmos w=2u l=2u ng=1
Ip gp 0 1u
Vdd vdd 0 1.2

* one MIM unit charged at 1 V/us, so that 1 nA of current is 1 fF
Xc top 0 cap_cmim w=4.5u l=4.5u
Vc top 0 pwl(0 0 1u 1)

.control
set noaskquit
foreach temperature -40 27 125
  set temp = $temperature
  op
  let vgs_n = v(gn)
  let vgs_p = 1.2 - v(gp)
  let gm_id_n = @n.xn.nsg13_lv_nmos[gm] / 1u
  let gm_id_p = @n.xp.nsg13_lv_pmos[gm] / 1u
  let vdsat_n = @n.xn.nsg13_lv_nmos[vdss]
  let vdsat_p = @n.xp.nsg13_lv_pmos[vdss]
  echo "temp = $temperature"
  print vgs_n gm_id_n vdsat_n vgs_p gm_id_p vdsat_p
end

set temp = 27
tran 10n 1u
meas tran c_unit_ff avg i(Vc) from=0.2u to=0.8u
let c_unit_ff = -c_unit_ff * 1e9
print c_unit_ff
.endc
.end
