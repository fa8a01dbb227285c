* supplies, references, clocks and data of the DAC benches, with the phase-end edge moved by shift
* and the steering drive's crossing by crossing
.param shift=0 crossing=0

VDD vdd 0 {vdd}
VREF vref 0 1.1
VCM vcm 0 0.6
VOUTP outp 0 0.6
VOUTN outn 0 0.6
IREF vdd iref 10u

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

* trim code bits, which the deck gives as trim_bit0 to trim_bit3
VT0 trim0 0 {vdd*trim_bit0}
VT1 trim1 0 {vdd*trim_bit1}
VT2 trim2 0 {vdd*trim_bit2}
VT3 trim3 0 {vdd*trim_bit3}

Xdut vdd 0 vref vcm iref phi1 phi1b phi2 phi2b dp dpb dn dnb trim0 trim1 trim2 trim3 outp outn ssi_dac
