* clocks and data of the DAC benches, with the phase-end edge moved by shift
* and the steering drive's crossing by crossing
.param shift=0 crossing=0

* phase 1 rises one non-overlap after phase 2 falls, and falls one non-overlap before it rises
VPHI1 phi1 0 pulse(0 {vdd} {nonoverlap+shift} {edge} {edge} {ts/2-2*nonoverlap-edge-shift} {ts})
VPHI1B phi1b 0 pulse({vdd} 0 {nonoverlap+shift} {edge} {edge} {ts/2-2*nonoverlap-edge-shift} {ts})
VPHI2 phi2 0 pulse(0 {vdd} {ts/2} {edge} {edge} {ts/2-edge+shift} {ts})
VPHI2B phi2b 0 pulse({vdd} 0 {ts/2} {edge} {edge} {ts/2-edge+shift} {ts})

* make-before-break: DP rises before DPB falls, and DPB rises before DP falls
VDP dp 0 pulse(0 {vdd} {ts/2} {edge} {edge} {ts/2+shift} {ts})
VDPB dpb 0 pulse({vdd} 0 {ts/2+edge+crossing} {edge} {edge} {ts/2-2*edge+shift} {ts})
VDN dn 0 0
VDNB dnb 0 {vdd}
