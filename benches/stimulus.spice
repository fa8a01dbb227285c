* clocks and data of the DAC benches, with the steering drive's crossing moved by crossing
* and the phase-end edge of the measured period, the last one, moved by shift
.param shift=0 crossing=0 steer_n=0

* the settling periods, counted pulses that stop before the measured one
VPHI1S phi1s 0 pulse(0 {vdd} {nonoverlap} {edge} {edge} {ts/2-2*nonoverlap-edge} {ts} {periods})
VPHI1BS phi1bs 0 pulse({vdd} 0 {nonoverlap} {edge} {edge} {ts/2-2*nonoverlap-edge} {ts} {periods})
VPHI2S phi2s 0 pulse(0 {vdd} {ts/2} {edge} {edge} {ts/2-edge} {ts} {periods-1})
VPHI2BS phi2bs 0 pulse({vdd} 0 {ts/2} {edge} {edge} {ts/2-edge} {ts} {periods-1})
VDPS dps 0 pulse(0 {vdd} {ts/2} {edge} {edge} {ts/2} {ts} {periods-1})
VDPBS dpbs 0 pulse({vdd} 0 {ts/2+edge+crossing} {edge} {edge} {ts/2-2*edge} {ts} {periods-1})

* the measured phase 2 and the phase 1 after it, added in series
VPHI1 phi1 phi1s pulse(0 {vdd} {periods*ts+nonoverlap+shift} {edge} {edge} {ts/2-2*nonoverlap-edge-shift} {ts} 1)
VPHI1B phi1b phi1bs pulse(0 {-vdd} {periods*ts+nonoverlap+shift} {edge} {edge} {ts/2-2*nonoverlap-edge-shift} {ts} 1)
VPHI2 phi2 phi2s pulse(0 {vdd} {(periods-0.5)*ts} {edge} {edge} {ts/2-edge+shift} {ts} 1)
VPHI2B phi2b phi2bs pulse(0 {-vdd} {(periods-0.5)*ts} {edge} {edge} {ts/2-edge+shift} {ts} 1)

* make-before-break: DP rises before DPB falls, and DPB rises before DP falls
VDP dp dps pulse(0 {vdd} {(periods-0.5)*ts} {edge} {edge} {ts/2+shift} {ts} 1)
VDPB dpb dpbs pulse(0 {-vdd} {(periods-0.5)*ts+edge+crossing} {edge} {edge} {ts/2-2*edge+shift} {ts} 1)

* half N idles, or with steer_n=1 it follows half P, so that both halves pulse in the same period
EDN dn 0 dp 0 {steer_n}
EDNB dnb vdd dpb vdd {steer_n}
