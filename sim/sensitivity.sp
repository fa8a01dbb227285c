pulse charge of both halves per mV of threshold shift and per % of capacitance of each device
.include ../benches/timing.spice
.include ../benches/supplies.spice
.include ../benches/stimulus.spice

* the steps of the jitter deck, with both halves pulsing as in the halves bench
.options method=gear reltol=1e-5 chgtol=1e-18
.csparam stop={(periods+0.3)*ts}
.control
set wr_singlescale
set wr_vecnames
alterparam steer_n=1
reset

* every transistor and capacitor of half P, then the shared transistors
set nmos = ( xp.xm1 xp.xm1s xp.xm3 xp.xm5 xp.xm6 xp.xmb xp.xmbs xp.xmbc xp.xmr xp.xsr xp.xsra xp.xsrb
+ xp.xso xp.xsoa xp.xsob xp.xsc xp.xsca xp.xscb xp.xts0 xp.xts1 xp.xts2 xp.xts3
+ xp.xdrive.xno xp.xdrive.xnof xp.xdrive.xnoi xp.xdrive.xnos xp.xdrive.xnol
+ xp.xdrive.xnc xp.xdrive.xnco xp.xdrive.xnci xp.xdrive.xncs xp.xdrive.xncl
+ xp.xdrive.xnso xp.xdrive.xcon xp.xdrive.xnbo xp.xdrive.xnsc xp.xdrive.xcoff xp.xdrive.xnbc
+ xp.xms xp.xmss xp.xnsi xp.xntp xp.xnts xp.xpr xp.xprs xp.xmpd xp.xmpb
+ xm4 xm2 xm2s xm7 xm7s xm8 xm8s xm9 )
set pmos = ( xp.xmc xp.xs1 xp.xs1a xp.xs1b xp.xml xp.xmls2 xp.xmls1 xp.xmls0 xp.xbc xp.xbcs
+ xp.xdrive.xpo xp.xdrive.xpof xp.xdrive.xpoi xp.xdrive.xpos xp.xdrive.xpol
+ xp.xdrive.xpc xp.xdrive.xpco xp.xdrive.xpci xp.xdrive.xpcs xp.xdrive.xpcl
+ xp.xdrive.xpso xp.xdrive.xpbo xp.xdrive.xpsc xp.xdrive.xpbc
+ xp.xsl xp.xsls3 xp.xsls2 xp.xsls1 xp.xsls0 xp.xsd xp.xpsi xp.xptp xp.xpts
+ xmp xmq xmqs2 xmqs1 xmqs0 )
set capacitors = ( xp.xc xp.xt0 xp.xt1 xp.xt2 xp.xt3 xp.xcb xp.xcp )

tran 10p $&stop 0 1n
let ioutp = -i(voutp)
let ioutn = -i(voutn)
wrdata sensitivity_nominal.txt ioutp ioutn

* the instance's own delvto is read back after each alter, so that a shift that misses the
* instance cannot pass as a device without effect
foreach device $nmos
  alter @n.xdut.{$device}.nsg13_lv_nmos[delvto] = 1m
  let w = 1e6 * @n.xdut.{$device}.nsg13_lv_nmos[w]
  let l = 1e6 * @n.xdut.{$device}.nsg13_lv_nmos[l]
  let m = @n.xdut.{$device}.nsg13_lv_nmos[mult]
  let shift = 1e3 * @n.xdut.{$device}.nsg13_lv_nmos[delvto]
  echo device $device nmos delvto $&w $&l $&m $&shift
  tran 10p $&stop 0 1n
  let ioutp = -i(voutp)
  let ioutn = -i(voutn)
  wrdata sensitivity_{$device}.txt ioutp ioutn
  alter @n.xdut.{$device}.nsg13_lv_nmos[delvto] = 0
end

foreach device $pmos
  alter @n.xdut.{$device}.nsg13_lv_pmos[delvto] = 1m
  let w = 1e6 * @n.xdut.{$device}.nsg13_lv_pmos[w]
  let l = 1e6 * @n.xdut.{$device}.nsg13_lv_pmos[l]
  let m = @n.xdut.{$device}.nsg13_lv_pmos[mult]
  let shift = 1e3 * @n.xdut.{$device}.nsg13_lv_pmos[delvto]
  echo device $device pmos delvto $&w $&l $&m $&shift
  tran 10p $&stop 0 1n
  let ioutp = -i(voutp)
  let ioutn = -i(voutn)
  wrdata sensitivity_{$device}.txt ioutp ioutn
  alter @n.xdut.{$device}.nsg13_lv_pmos[delvto] = 0
end

* the kit's capacitor takes its width and length in um
foreach device $capacitors
  alter @c.xdut.{$device}.c1[scale] = 1.01
  let w = @c.xdut.{$device}.c1[w]
  let l = @c.xdut.{$device}.c1[l]
  let m = @c.xdut.{$device}.c1[m]
  let shift = 100 * (@c.xdut.{$device}.c1[scale] - 1)
  echo device $device cap scale $&w $&l $&m $&shift
  tran 10p $&stop 0 1n
  let ioutp = -i(voutp)
  let ioutn = -i(voutn)
  wrdata sensitivity_{$device}.txt ioutp ioutn
  alter @c.xdut.{$device}.c1[scale] = 1
end
.endc
.end
