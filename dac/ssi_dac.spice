* fully differential SSI feedback DAC
.include ssi_dac_params.spice

* steering driver: cross-coupled nand gates, so that a gate falls only once the other gate has been
* sensed high, and output inverters whose current is limited by long devices that stay on. A long
* device that switched would pour its channel charge onto the switch gate.
.subckt ssi_dac_driver D DB ON OFF VDD VSS
XPO ON_NAND DB VDD VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XPOF ON_NAND OFF_SENSED VDD VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XNO ON_NAND DB ON_STACK VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XNOF ON_STACK OFF_SENSED VSS VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XPOI ON_LOW ON_NAND VDD VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XNOI ON_LOW ON_NAND VSS VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XPOS ON ON_LOW ON_PULL_UP VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XPOL ON_PULL_UP VSS VDD VDD sg13_lv_pmos w={switch_w} l={limit_pmos_l} ng=1
XNOS ON ON_LOW ON_PULL_DOWN VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XNOL ON_PULL_DOWN VDD VSS VSS sg13_lv_nmos w={switch_w} l={limit_nmos_l} ng=1

XPC OFF_NAND D VDD VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XPCO OFF_NAND ON_SENSED VDD VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XNC OFF_NAND D OFF_STACK VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XNCO OFF_STACK ON_SENSED VSS VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XPCI OFF_LOW OFF_NAND VDD VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XNCI OFF_LOW OFF_NAND VSS VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XPCS OFF OFF_LOW OFF_PULL_UP VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XPCL OFF_PULL_UP VSS VDD VDD sg13_lv_pmos w={switch_w} l={limit_pmos_l} ng=1
XNCS OFF OFF_LOW OFF_PULL_DOWN VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XNCL OFF_PULL_DOWN VDD VSS VSS sg13_lv_nmos w={switch_w} l={limit_nmos_l} ng=1

* sense of each gate, a weak pull-down into a gate capacitor, which holds the other gate until this
* one has settled near VDD
XPSO ON_HIGH ON VDD VDD sg13_lv_pmos w={sense_pmos_w} l={switch_l} ng=1
XNSO ON_HIGH ON VSS VSS sg13_lv_nmos w={sense_nmos_w} l={sense_nmos_l} ng=1
XCON VSS ON_HIGH VSS VSS sg13_lv_nmos w={delay_w} l={delay_l} ng=1
XPBO ON_SENSED ON_HIGH VDD VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XNBO ON_SENSED ON_HIGH VSS VSS sg13_lv_nmos w={sense_nmos_w} l={switch_l} ng=1
XPSC OFF_HIGH OFF VDD VDD sg13_lv_pmos w={sense_pmos_w} l={switch_l} ng=1
XNSC OFF_HIGH OFF VSS VSS sg13_lv_nmos w={sense_nmos_w} l={sense_nmos_l} ng=1
XCOFF VSS OFF_HIGH VSS VSS sg13_lv_nmos w={delay_w} l={delay_l} ng=1
XPBC OFF_SENSED OFF_HIGH VDD VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XNBC OFF_SENSED OFF_HIGH VSS VSS sg13_lv_nmos w={sense_nmos_w} l={switch_l} ng=1
.ends

.subckt ssi_dac_half TOP OUT VDD VSS VREF VCM BIAS_CASCODE MIRROR BOOST_BIAS PBIAS PHI1 PHI1B PHI2B D DB TRIM0 TRIM1 TRIM2 TRIM3 m5_units=10

* charging current, gated to phase 1
XMC SOURCE PBIAS VDD VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={charge_units}
XS1 SOURCE PHI1B TOP VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XS1A SOURCE PHI1 SOURCE VDD sg13_lv_pmos w={switch_w/2} l={switch_l} ng=1
XS1B TOP PHI1 TOP VDD sg13_lv_pmos w={switch_w/2} l={switch_l} ng=1

* clamp, a replica of M5 standing on VREF, which sets the charging level in phase 1
* so that the swing of TOP follows VREF and not the gate voltage of M5. The clamp switch is wide,
* because its source sits on VREF and at 1.08 V, ss and -40 C a narrow one no longer conducts.
XMR TOP TOP CLAMP VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={replica_units}
XSR CLAMP PHI1 VREF VSS sg13_lv_nmos w={clamp_switch_w} l={switch_l} ng=1
XSRA CLAMP PHI1B CLAMP VSS sg13_lv_nmos w={clamp_switch_w/2} l={switch_l} ng=1
XSRB VREF PHI1B VREF VSS sg13_lv_nmos w={clamp_switch_w/2} l={switch_l} ng=1

* discharge branch and output device. The booster MB holds a1 through the gate of M3 while the
* top plate falls, and lets go once M3 leaves saturation. M5 and MB stand on cascodes from IREF at
* the same current density, so that both see the same drain voltage and the plateau does not follow
* the drop of the steering switch. That density is twice that of M4, so the drain sits below the
* drain of M2.
XM3 TOP BOOST A1 VSS sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m3_units}
XM1 A1 MIRROR M1_SERIES VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m1_units}
XM1S M1_SERIES MIRROR VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m1_units}
XM5 OUTPUT_STACK A1 VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m5_units}
XM6 DRAIN BIAS_CASCODE OUTPUT_STACK VSS sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m6_units}

* booster, whose load current sets a1 at the gate voltage of M2. Its output node carries a
* compensation capacitor, without which the loop through a1 rings for some 100 ns. MB and its
* load are stacks of units in series, which act as longer devices with less flicker noise.
XMB BOOST_STACK A1 BOOST_SERIES VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={booster_units}
XMBS BOOST_SERIES A1 VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={booster_units}
XMBC BOOST BIAS_CASCODE BOOST_STACK VSS sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={booster_cascode_units}
XML BOOST BOOST_BIAS LOAD_SERIES2 VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={load_units}
XMLS2 LOAD_SERIES2 BOOST_BIAS LOAD_SERIES1 VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={load_units}
XMLS1 LOAD_SERIES1 BOOST_BIAS LOAD_SERIES0 VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={load_units}
XMLS0 LOAD_SERIES0 BOOST_BIAS VDD VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={load_units}
XCB BOOST VSS cap_cmim w={cap_w} l={cap_l} m={compensation_units}

* clamp of BOOST, about a pmos threshold above MIRROR, so that BOOST does not run up to VDD while
* the top plate falls and a1 does not overshoot when phase 1 recharges the top plate
XBC CLAMP_SERIES MIRROR BOOST VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={clamp_units}
XBCS VSS MIRROR CLAMP_SERIES VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={clamp_units}

* pull-down of a1 and BOOST at the end of the plateau. MS runs against a load of 0.8 of its plateau
* current, so SENSE rises once M5 has fallen below 80 %, slowly, as only the difference of the two
* currents charges it, and the nor lets it act in phase 2 only. XSD takes the load current above
* the trip point, because a load that turned off would kick BOOST_BIAS by some 20 mV at each trip
* and release and move the next plateau. MPD and MPB are driven through a MIM unit for some 40 ns,
* because a pull-down held on would make a second operating point with the top plate held, which
* .op finds on the static plateau. MPB turns M3 off, so that the top plate keeps its charge.
XMS SENSE A1 SENSE_SERIES VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={sense_units}
XMSS SENSE_SERIES A1 VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={sense_units}
XSL SENSE BOOST_BIAS SENSE_LOAD3 VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={sense_load_units}
XSLS3 SENSE_LOAD3 BOOST_BIAS SENSE_LOAD2 VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={sense_load_units}
XSLS2 SENSE_LOAD2 BOOST_BIAS SENSE_LOAD1 VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={sense_load_units}
XSLS1 SENSE_LOAD1 BOOST_BIAS SENSE_LOAD0 VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={sense_load_units}
XSLS0 SENSE_LOAD0 BOOST_BIAS VDD VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={sense_load_units}
XSD VSS MIRROR SENSE VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XPSI SENSE_LOW SENSE VDD VDD sg13_lv_pmos w={trip_pmos_w} l={trip_pmos_l} ng=1
XNSI SENSE_LOW SENSE VSS VSS sg13_lv_nmos w={trip_nmos_w} l={switch_l} ng=1
XPTP TRIP_SERIES PHI2B VDD VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XPTS TRIP SENSE_LOW TRIP_SERIES VDD sg13_lv_pmos w={switch_w} l={switch_l} ng=1
XNTP TRIP PHI2B VSS VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XNTS TRIP SENSE_LOW VSS VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XCP TRIP PULL cap_cmim w={cap_w} l={cap_l} m={pulse_units}
XPR PULL MIRROR RELEASE_SERIES VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={release_units}
XPRS RELEASE_SERIES MIRROR VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={release_units}
XMPD A1 PULL VSS VSS sg13_lv_nmos w={pull_down_w} l={switch_l} ng=1
XMPB BOOST PULL VSS VSS sg13_lv_nmos w={pull_down_w} l={switch_l} ng=1

* steering pair, make-before-break from its driver
XDRIVE D DB STEER_OUT STEER_VCM VDD VSS ssi_dac_driver
XSO DRAIN STEER_OUT OUT VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XSOA DRAIN STEER_VCM DRAIN VSS sg13_lv_nmos w={switch_w/2} l={switch_l} ng=1
XSOB OUT STEER_VCM OUT VSS sg13_lv_nmos w={switch_w/2} l={switch_l} ng=1
XSC DRAIN STEER_VCM VCM VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1
XSCA DRAIN STEER_OUT DRAIN VSS sg13_lv_nmos w={switch_w/2} l={switch_l} ng=1
XSCB VCM STEER_OUT VCM VSS sg13_lv_nmos w={switch_w/2} l={switch_l} ng=1

* capacitor with its trim units, whose bottom plates the trim code grounds
XC TOP VSS cap_cmim w={cap_w} l={cap_l} m={c_units}
XT0 TOP BOTTOM0 cap_cmim w={cap_w} l={cap_l} m={trim0_units}
XT1 TOP BOTTOM1 cap_cmim w={cap_w} l={cap_l} m={trim1_units}
XT2 TOP BOTTOM2 cap_cmim w={cap_w} l={cap_l} m={trim2_units}
XT3 TOP BOTTOM3 cap_cmim w={cap_w} l={cap_l} m={trim3_units}
XTS0 BOTTOM0 TRIM0 VSS VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1 m=1
XTS1 BOTTOM1 TRIM1 VSS VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1 m=2
XTS2 BOTTOM2 TRIM2 VSS VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1 m=4
XTS3 BOTTOM3 TRIM3 VSS VSS sg13_lv_nmos w={switch_w} l={switch_l} ng=1 m=8
.ends

* PHI2 and PHI2B gate DP and DN in the quantizer latch, and PHI2B gates the pull-down of a1 and BOOST
.subckt ssi_dac VDD VSS VREF VCM IREF PHI1 PHI1B PHI2 PHI2B DP DPB DN DNB TRIM0 TRIM1 TRIM2 TRIM3 OUTP OUTN

* shared reference stack, Iref0 sunk into IREF. M2, M1 and M7 are stacks of two units in series, so
* that M8 copies M2 with the structure of its own stack.
XM4 IREF IREF MIRROR VSS sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m4_units}
XM2 MIRROR MIRROR M2_SERIES VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m2_units}
XM2S M2_SERIES MIRROR VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m2_units}

* bias line decoupling
XDC IREF VSS cap_cmim w={cap_w} l={cap_l} m={decouple_units}
XDM MIRROR VSS cap_cmim w={cap_w} l={cap_l} m={decouple_units}

* bias of the charging current sources
XM7 PBIAS MIRROR M7_SERIES VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m7_units}
XM7S M7_SERIES MIRROR VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m7_units}
XMP PBIAS PBIAS VDD VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={p_units}

* bias of the booster loads. It is kept apart from PBIAS, which the charging switches kick by
* 50 mV, and cascoded so that its current follows M2 at every corner. M8 and MQ are stacks of
* units in series like MB and ML.
XM8 BIAS_STACK MIRROR M8_SERIES VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m8_units}
XM8S M8_SERIES MIRROR VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m8_units}
XM9 BOOST_BIAS IREF BIAS_STACK VSS sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m9_units}
XMQ BOOST_BIAS BOOST_BIAS Q_SERIES2 VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={q_units}
XMQS2 Q_SERIES2 BOOST_BIAS Q_SERIES1 VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={q_units}
XMQS1 Q_SERIES1 BOOST_BIAS Q_SERIES0 VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={q_units}
XMQS0 Q_SERIES0 BOOST_BIAS VDD VDD sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={q_units}

XP TOPP OUTP VDD VSS VREF VCM IREF MIRROR BOOST_BIAS PBIAS PHI1 PHI1B PHI2B DP DPB TRIM0 TRIM1 TRIM2 TRIM3 ssi_dac_half m5_units={m5p_units}
XN TOPN OUTN VDD VSS VREF VCM IREF MIRROR BOOST_BIAS PBIAS PHI1 PHI1B PHI2B DN DNB TRIM0 TRIM1 TRIM2 TRIM3 ssi_dac_half m5_units={m5n_units}
.ends
