* supplies, references, outputs and trim code of the DAC benches, and the DAC
VDD vdd 0 {vdd}
VREF vref 0 0.35
VCM vcm 0 0.6
VOUTP outp 0 0.6
VOUTN outn 0 0.6

* Iref0 of 5 uA, which the bias bench moves by iref_step
.param iref_step=0
IREF vdd iref {5u*(1+iref_step)}

* trim code bits, which the deck gives as trim_bit0 to trim_bit3
VT0 trim0 0 {vdd*trim_bit0}
VT1 trim1 0 {vdd*trim_bit1}
VT2 trim2 0 {vdd*trim_bit2}
VT3 trim3 0 {vdd*trim_bit3}

Xdut vdd 0 vref vcm iref phi1 phi1b phi2 phi2b dp dpb dn dnb trim0 trim1 trim2 trim3 outp outn ssi_dac
