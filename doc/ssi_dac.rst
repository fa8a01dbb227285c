SSI feedback DAC
================

The DAC is the fully differential switched shaped-current feedback DAC of a single-bit continuous-time delta-sigma modulator, after the SSI paper (section III.A). It runs from 1.2 V at a 2.56 MHz clock with return-to-zero data, and it uses only sg13_lv_nmos, sg13_lv_pmos and cap_cmim.

Circuit
-------

The schematic is ``dac/ssi_dac.spice``. Every size comes from ``dac/ssi_dac_params.spice``, which the sizing code writes and which the layout procedures will read.

Both halves share the reference stack M2/M4. IREF sinks Iref0 of 5 uA into the drain of the diode-connected cascode M4, and M2 below it is diode-connected too. Each half (subcircuit ``ssi_dac_half``) holds the top plate TOP of its capacitor, the discharge branch M1/M3, the output device M5 on its cascode M6, a booster of node a1, a pull-down of a1 and BOOST, its charging circuit and a steering pair. M1 has the W/L of M2, so Iref1 equals Iref0, and M5 has twice the W/L of M2.

Several devices are stacks of 2 um by 2 um units in series, which act as longer devices with more gate area and less flicker noise. M2, M1, M7, M8, MB, the clamp of BOOST, the sense device MS and the discharge XPR of the pull-down are two units high, ML and MQ four high and the load of MS five high. A stack of k units in series with m in parallel has the W/L of m/k units, and ``dac/ssi_dac_params.spice`` gives m.

In phase 1 the pmos switch S1 connects a pmos current source to TOP. The source is mirrored from Iref0 through XM7 and XMP and gives 11 uA, 2.2 times Iref1. The clamp XMR, a diode-connected replica of M5 whose source reaches VREF through an nmos switch, takes what M1/M3 leave over. TOP therefore charges to VREF plus the gate voltage of a replica of M5, and the swing of TOP follows VREF rather than the process and temperature of M5. M1/M3 draw Iref1 throughout phase 1, so a1 already sits at its plateau voltage when phase 2 begins. In phase 2 S1 and the clamp switch open and C discharges through M3 and M1.

The booster holds a1 while TOP falls. Its input MB has its gate on a1 and stands on the cascode MBC, and its load ML drives BOOST, the gate of M3. MB runs at the current density of M5, so the loop sets a1 where M5 carries five times the load current, 10 uA. The plateau is therefore set by MB and its load current, which M8 copies from M2. As TOP falls, the booster raises the gate of M3 by the few mV that the finite output resistance of M3 needs. Once TOP comes within the saturation voltage of M3 above a1, BOOST can no longer hold a1, a1 follows TOP down and M5 turns off. A MIM capacitor XCB on BOOST makes that node the dominant pole of the loop. Without it the loop through a1 rang for some 100 ns after each phase edge. A stack of two pmos units from BOOST to VSS with its gates on MIRROR clamps BOOST about a pmos threshold above MIRROR, so that BOOST does not run up towards VDD during the fall, from where it would let a1 overshoot when phase 1 recharges TOP. The cascodes M6 and MBC have their gates on IREF and run at the same current density, so M5 and MB see the same drain voltage, and the plateau does not follow the drop of the steering switch. That density is twice that of M4, so their drains sit a little below the drain of M2.

The booster loads are fed from a bias line of their own, BOOST_BIAS. M8, cascoded by M9 at the density of M4, mirrors M2 into the pmos diode MQ, and each ML mirrors MQ. PBIAS, the bias of the charging sources, would not serve, because the charging switches kick it by about 50 mV at every phase edge.

Each half ends its pulse with a pull-down of a1 and BOOST once the output has started to fall. The sense device MS, a stack of two units with its gate on a1, carries 0.5 uA on the plateau against a load of one pmos unit five high on BOOST_BIAS, which carries 0.4 uA. On the plateau MS wins and SENSE stays low. Once a1 has fallen so far that MS, and with it M5, carries less than about 80 % of its plateau current, SENSE rises, and a NOR gate with PHI2B, which lets SENSE act in phase 2 only, raises TRIP. TRIP reaches the gate PULL of two nmos devices through one MIM unit. MPD pulls a1 to VSS and MPB pulls BOOST to VSS, so that M5 turns off and M3 keeps the rest of the top plate, and both let go as the stack XPR, on MIRROR, discharges PULL. A pull-down held on by a level would give the static plateau a second operating point, with the top plate held and MPD against M3, which the operating point of the noise bench finds. The pmos XSD, with its gate on MIRROR, takes the load current once SENSE has risen, so that the load stays on and BOOST_BIAS is not kicked at each trip. SENSE rises slowly, so the pulse ends some 20 ns after the output has passed 80 %, at 30 to 50 % of the plateau on attempt 9, and PULL holds both pull-downs on for some 40 ns. The slow final fall through the capacitance of a1 no longer reaches the phase end. BOOST comes back up through its load in the next phase 1, where M5 dumps into VCM.

The clamp switch XSR is 2 um wide. Its source sits on VREF, and at 1.08 V, ss and -40 C a switch of 0.3 um would not conduct the clamp current, which the design model shows (Sizing study of the SSI DAC, section Design model).

The steering pair sends the M5 current to OUTP while DP is high, and to VCM otherwise. Half N does the same with DN and OUTN. Every switch has a dummy of half its width on each side, with source and drain shorted and the gate driven by the complement.

Each half has its own steering driver (subcircuit ``ssi_dac_driver``), built from sg13_lv_nmos and sg13_lv_pmos, which takes DP and DPB (DN and DNB) as logic levels with the 100 ps edges of the latch and drives the two gates of its steering pair, STEER_OUT and STEER_VCM. The two gates come from cross-coupled NAND gates, so that a gate falls only after the other gate has been sensed high, and the pair makes before it breaks. Each gate is driven by an inverter whose current is limited by long devices that stay on. A long device that switched would pour its channel charge onto the gate. A rising gate takes about 1 ns. A falling gate first drops to half of VDD within about 100 ps, as it shares its charge with the node between the switching device and its limiter, and the rest is slow (0.70 ns from 90 % to 10 % at ss_bcs and -40 C). Each gate is sensed by a skewed inverter whose weak pull-down discharges a gate capacitor of about 90 fF, so the other gate starts to fall only once this gate has settled near VDD. The gates therefore cross near 1.19 V, well above the switch source plus a threshold where the pair makes. The output switch turns on when DPB falls and off after DP falls, so DPB times the start of the pulse and DP its end. The driver draws current from VDD only while it switches.

The capacitor of each half is a fixed array of MIM units plus four binary trim groups of 1, 2, 4 and 8 units. An nmos switch grounds the bottom plates of a group while its TRIM bit is high. A group whose bit is low floats. In lofts_mim_dac the floating bottom plate still couples to VSS and to the plates of the neighbouring groups, so the group adds a share of its units and the step of a bit depends on the other bits. The lines IREF and MIRROR are decoupled to VSS by MIM arrays.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - function
   * - VDD, VSS
     - supply
     - 1.2 V and ground
   * - VREF
     - reference input
     - sets the swing of TOP above the replica of M5, 0.35 V in the testbenches, and takes back the clamp current
   * - VCM
     - reference input
     - dump node at the output common-mode voltage, 0.6 V in the testbenches
   * - IREF
     - bias input
     - Iref0 of 5 uA, sunk into the M2/M4 stack
   * - PHI1, PHI1B
     - clock inputs
     - phase 1 and its complement, which drive S1, the clamp switch and their dummies
   * - PHI2, PHI2B
     - clock inputs
     - phase 2 and its complement. They gate DP and DN in the quantizer latch. PHI2B also lets the pull-down of a1 and BOOST act in phase 2 only, and PHI2 has no load in the DAC.
   * - DP, DPB, DN, DNB
     - data inputs
     - return-to-zero steering data and complements as logic levels, which the DAC's own drivers turn into make-before-break gate drives. DPB and DNB time the start of the pulse and DP and DN its end, so all four must be gated by PHI2.
   * - TRIM0 to TRIM3
     - static inputs
     - capacitor trim code, common to both halves
   * - OUTP, OUTN
     - current outputs
     - to the virtual grounds of the first integrator

Benches
-------

The benches share ``benches/timing.spice``, ``benches/supplies.spice`` and ``benches/stimulus.spice``. The clock period is 390.625 ns with phase 2 in its second half, clock edges of 100 ps and a non-overlap of 1 ns. DP rises with PHI2 and DPB falls one edge later, and at the phase end DPB rises one edge before DP falls. These are the logic levels at the inputs of the drivers, and the overlap at each steering pair comes from its driver. Half N idles with DN low and DNB high, except in the halves bench, which sets steer_n to 1 so that DN and DNB follow DP and DPB through controlled sources of the testbench. The outputs are held at 0.6 V by ideal sources, and IREF is an ideal source of 5 uA from VDD, which the bias bench moves by iref_step. Each run simulates three periods, and the figures come from the last one, taken from a quarter period before phase 2 to a quarter period after it ends. The clock sources of the settling periods are counted pulses, and the measured phase 2 and the phase 1 after it come from single pulses in series, so that the jitter bench moves the measured phase-end edge alone. signoff runs each bench as the command ``benches/run.tcl``, which puts the kit header and netlist that signoff gives in front of the deck, sets the trim code of the corner from ``dac/trim_table.txt``, runs ngspice, and prints the figures that the Tcl measurement code in ``tcl/lofts/pulse.tcl`` takes from the waveforms. The code refuses every value of a waveform that is not a plain finite number, nan and inf among them, with the file and line, whether or not a figure reads that column.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
     - method
   * - pulse
     - peak_ratio, supply_ua, residual_pct, plateau_ua, charge_pc, edge_ua, start_ua, early_ua, glitch_ratio, clamp_pc, droop_pct, plateau_end_ns
     - Q is the integral of the OUTP current over the measured period. The peak is the greatest raw OUTP current, switching glitches included. The residual and edge current are read one edge time before the phase-end edge starts. The supply is the sum of the average currents from VDD, VREF and VCM, and IREF is fed from VDD. The plateau is the mean output current from 20 ns to 60 ns into phase 2. The start and early currents are read 0.2 ns and 1 ns into phase 2. The glitch ratio is the greatest current of the first 8 ns of phase 2 over the current 10 ns into phase 2, after the drivers have settled. The clamp charge is the charge that flows into VREF over the phase 1 before the measured phase 2, from the clamps of both halves. The droop is the greatest move of the output current, either way, from its value 20 ns into phase 2, over a span that ends 20 ns before the current first falls below 90 % of that value. plateau_end_ns gives the end of that span, counted from the start of phase 2, and the figure fails when the span is empty or the current never falls.
   * - jitter
     - dq_per_ns_pct, edge_dq_fc, edge_current_fc
     - Three runs with PHI2, DP, DPB and the following PHI1 edge moved by -1, 0 and +1 ns, at reltol 1e-5 and chgtol 1e-18 with a 1 ns step limit. The worse of the two charge changes over the nominal charge.
   * - steering
     - peak_ratio_early, peak_ratio_late
     - The pulse bench with the DPB edges moved 50 ps earlier and later against DP.
   * - halves
     - dq_pct, charge_p_pc, charge_n_pc, clamp_pc
     - One mismatch sample per run, with both halves pulsing into their own outputs in the measured period, in the steps of the charge deck (a 1 ns step limit at reltol 1e-4). The deck sets abstol to 0.1 pA and has no shunt to ground. With the pull-down of attempt 9, a shunt of 1 Tohm left sample 23 at tt and -40 C without an operating point, and hand runs of the decks of attempt 9 without the shunt gave that sample and sample 6 at ss_bcs and -40 C, which had needed the shunt before the pull-down, their operating points. dq_pct is the difference of the OUTP and OUTN charges of the measured period over their mean, in %. clamp_pc is the clamp charge of both halves, as in the pulse bench.
   * - bias
     - charge_to_peak, charge_sensitivity, peak_sensitivity, charge_pc
     - Two runs with Iref0 moved 1 % down and 1 % up (bias_step of ``benches/timing.spice``), in the steps of the charge deck. charge_sensitivity is the change of the pulse charge between the two runs over their sum, divided by the step, and peak_sensitivity the same for the greatest OUTP current. charge_to_peak is the magnitude of their ratio, and charge_sensitivity keeps the sense. The bench fails when the peak does not rise with Iref0.
   * - noise
     - plateau_pa, static_ua, plateau_level_v, m1_pa, m3_pa, m5_pa, m4_pa, m2_pa, switch_pa, mb_pa, load_pa, bias_pa, m8_pa, m6_pa
     - The OUTP current noise density at 10 kHz on the static plateau of half P, from .noise. PHI2 and DP are held high and PHI1 low, and ideal sources hold both top plates at the charging level in place of C. static_ua is the OUTP current of the same operating point. The contributors are the noise at OUTP of M1, M3 and M5 of half P, of M4 and M2, of the steering switch XSO of half P, of the booster MB, its load ML and the cascode M6 of half P, and of the pmos diode MQ and M8 of the booster bias line, each the total of the device's noise sources. M1, M2, MB, M8, ML and MQ are stacks of units in series, and the figure of a stack is the root sum of squares of the totals of its units.

The noise bench uses ``benches/supplies.spice`` alone. ``benches/run.tcl noise`` runs ``benches/static.sp`` first and takes its charge_level, the level at which S1 and the clamp hold the top plate in phase 1, as plateau_level_v. It then runs ``benches/noise.sp`` with that level. The top-plate sources sit on the nodes ``xdut.topp`` and ``xdut.topn`` of the deck, which ngspice joins to the nets TOPP and TOPN inside the DAC, so the schematic and the netlist that signoff gives stay as they are. A source on a net that the netlist lacks would hold a node of its own, so the bench fails when a top-plate source carries less than 1 % of the plateau current. The OUTP current reaches the noise analysis through a current-controlled voltage source of 1 V/A on VOUTP. ngspice 45 names each noise source of the kit's PSP devices after the device inside the subcircuit and the source, as in ``onoise_n.xdut.xp.xm1.nsg13_lv_nmos_flicker``, and gives the total of the device without the suffix. The names of pmos devices end in nsg13_lv_pmos, as in ``onoise_n.xdut.xp.xml.nsg13_lv_pmos``. PSP 103 has two sources named flicker, so the bench reads the totals. The measurement code in ``tcl/lofts/noise.tcl`` fails the bench on a missing line in either log, the line of any one unit of a stack included, a number it cannot read, a noise density of zero, below zero or nan, also for a single unit of a stack, and a frequency other than 10 kHz.

``signoff sim signoff/ssi_dac.toml noise --schematic`` at commit 62548d1 gave plateau_pa from 9.36 pA/rtHz at both ss corners and 125 C to 10.74 pA/rtHz at both ff corners and -40 C, against the row's 6 pA/rtHz. static_ua ran from 10.36 uA at both ss corners and -40 C to 12.79 uA at both ff corners and 125 C. The capacitor and resistor corners do not move the figures, because C is held. At tt and 27 C the plateau level was 0.743 V and the noise 10.15 pA/rtHz, with 5.65 from M1, 5.55 from M3, 4.67 from M5, 3.85 from M4, 1.89 from the switch and 0.46 from M2. M1 and M3 see the same gain to OUTP. M2 gives little, because it moves the gates of M1 and M3 together and a1 stays. A hand run of the same deck at tt and 27 C that printed every noise source put 90 % of the output noise power in flicker noise.

On the booster design, ``signoff sim signoff/ssi_dac.toml noise --schematic --corner tt --at temp=27`` at commit 2bc0ffe gave 23.27 pA/rtHz at a plateau level of 0.743 V and a static current of 10.00 uA. The contributors were 12.22 pA/rtHz from ML, 12.13 from MQ, 9.74 from MB, 9.67 from M8, 6.09 from M2, 4.38 from M5, 0.17 from M4, 0.13 from M6, 0.08 from the switch and 0.02 each from M1 and M3. The booster holds a1, so M1 and M3 hardly reach OUTP. The noise current of ML, and that of MQ and M8 through the gate of ML, moves a1 by itself over the gm of MB.

With M1, M2 and M7 two units high and the charging source at 11 uA, the same command at commit 790520d gave 11.63 pA/rtHz at a plateau level of 0.752 V and a static current of 10.36 uA. The contributors were 5.63 pA/rtHz each from MB and M8, 4.47 from M5, 4.40 from ML, 4.39 from MQ, 3.60 from M2, 0.20 from M6, 0.18 from M4, 0.08 from the switch, 0.011 from M3 and 0.007 from M1. The four units of ML gave 2.47 pA/rtHz from the top unit and 2.02 to 2.19 from the three below it.

The project adds seven rows of its own to the specification.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - conditions
     - reason
   * - steering_peak_early, steering_peak_late
     - steering.peak_ratio_early, steering.peak_ratio_late
     - at most 1.6
     - ss_wcs and ss_bcs at -40 C
     - the steering switches turn on last there
   * - plateau_current
     - pulse.plateau_ua
     - 9.5 to 10.5 uA
     - every corner at -40, 27 and 125 C
     - the ratio rows cannot see a wrong plateau, and the noise and supply rows get easier below it
   * - plateau_droop
     - pulse.droop_pct
     - at most 2 %
     - every corner at -40, 27 and 125 C
     - the peak ratio is about (1 + glitch)(1 + droop / 2) / (2 ratio), so at a trim ratio of 0.33 with the glitch row at its limit this droop leaves the peak row 1.5 % for the drift of the ratio over temperature
   * - steering_glitch
     - pulse.glitch_ratio
     - at most 1.03
     - every corner at -40, 27 and 125 C
     - the glitch stays visible as its own figure and takes at most half of the room that the peak row leaves above a flat plateau
   * - clamp_charge
     - pulse.clamp_pc
     - at least 0.55 pC
     - every corner at -40, 27 and 125 C
     - the charging source must refill C with margin (design review W1)
   * - clamp_charge_mismatch
     - halves.clamp_pc
     - at least 0.55 pC in every sample
     - the 30 samples of the halves row at tt, ss_bcs and ff_wcs and -40, 27 and 125 C
     - a sample with a weak charging source is where the clamp stops first (design review W1)

The sizing study gives the reasoning behind the limits of the glitch and clamp rows.

Trim
----

The trim code of a chip is chosen at 27 C from two currents that can be measured on its pins. The first is the static plateau, the OUTP current with PHI1 and DP held high, so that S1 holds the top plate at the charging level and M5 runs at the start of its plateau (``benches/static.sp``). The second is the mean OUTP current with DP pulsing in every period. Their ratio is the effective width of the pulse over Ts. The code whose ratio lies nearest the target of 0.331 is kept, the lower of two that tie. The target comes from the trim window of the sizing study, and it is the lowest ratio that the codes reach at ss_wcs. The trim search and the window measure the mean current with ``benches/charge.sp``, the pulse deck with a 1 ns step limit at reltol 1e-4, which gives the charge within 0.002 % of the pulse bench in a quarter of its time. The ratio grows with the code, so the trim search ``dac/trim.tcl`` (``make trim``) measures the codes 0 and 15 and then bisects, six runs of the charge deck at each of the seven process and capacitor corners. It fails if the target lies outside the ratios of codes 0 and 15. It writes ``build/trim/trim_table.txt``, and sign-off compares that table with the committed ``dac/trim_table.txt``. A chip's user can apply the same procedure with an ammeter on OUTP.

Cross-checks
------------

``tests/crosscheck.test`` compares the bench figures at tt and 27 C with a second calculation. The charge step of the jitter bench must lie within 20 % of the edge current times 1 ns. The pulse charge must lie within 25 % of the plateau current times Tsat plus half of Tlin from the sizing model. The supply current must lie within 20 % of its budget of Iref0, the bias branch of the charging sources (the W/L of M7 over that of M2, times Iref0), the bias branch of the booster loads (the W/L of M8 over that of M2, times Iref0), the two booster loads (the W/L of ML over that of MQ, times that branch, each), the charging sources in phase 1 (the W/L of MC over that of MP, times the first branch), the clamp current that VREF takes back, the M5 plateau into VCM in phase 1 and the pulse of half N. The halves bench without mismatch must give the charge of each half and the clamp charge within 0.5 % of the pulse bench, whose steps are ten times shorter, and a difference of the halves below 0.01 %. The ratio of charge_sensitivity to peak_sensitivity of the bias bench must lie within 35 % of the figure that the bias argument of the SSI paper (section III.B) gives. A relative change d of Iref0 raises the plateau by d and shortens the pulse by d Tsat, so the charge changes by d times the plateau times half of Tlin, out of a charge of the plateau times Tsat plus half of Tlin, while the peak rises by d. Tsat and Tlin come from the sizing model. The jitter bench is also run at ff_wcs and 125 C with ngspice's default tolerances, and the charge step must move by less than 2 %. The noise of the booster load ML must lie within 10 % of a hand figure. ML is a stack of four units, and the drain noise density of each unit is its flicker density sfl at 1 Hz over f to the power ef plus its thermal density sid, all from the PSP operating point of that unit. Each unit's noise current reaches the top of the stack through the other units, which cascode the units below them and degenerate the units above them. The hand figure solves the small-signal stack, with the gm, gmb and gds of each unit, for the share of each unit's noise that leaves the top, and adds the shares in power. While the loop holds a1, the MB stack absorbs that current, so a1 moves by it over the transconductance of the MB stack, solved the same way from its two units. M5 turns that voltage into a current of gm5 times it, and the cascode M6 passes that current to OUTP nearly whole. The hand figure neglects the gate noise of the units of ML, the finite loop gain at 10 kHz, the drain conductance of the MB stack behind MBC, which moves a1 a little further, and the share of the M5 current that gds5 keeps from M6. A hand run of the noise deck at tt and 27 C before the stacks that printed the conductances put the last two near 3 % each, of opposite sign.

The same file runs the design model (``dac/model.tcl``) at tt and 27 C with the code of the trim table and compares its plateau within 5 %, its pulse charge within 10 %, its peak ratio within 8 %, its supply within 10 %, its time from the end of phase 1 to half the plateau within 5 % and its droop within a factor of 1.8 with the pulse bench, and its noise within 20 % with the noise bench. It compares the model's sigma of one half at tt and -40 C with ``dac/sensitivity_table.txt`` within a factor of 1.5, and the model's headroom of the charging source at ss_bcs and -40 C with that of the static bench within 30 mV.

``tests/trnoise.test`` compares a transient-noise run of half P, with a white source across each unit that the noise bench reports, with .noise on the static plateau and with the spectrum and duration terms of the charge noise per pulse. ``tests/halves.test`` compares the spread of the first ten samples of the halves bench at tt and -40 C with the sigma that ``dac/sensitivity_table.txt`` gives. The sizing study gives both methods, their limits and their figures.

The run of ``tests/crosscheck.test`` at commit 790520d passed every case but the default tolerance case, a listed miss, in which the charge step moved by 2.6 %. The test prints only whether a case is within its limit. The same formulas applied by hand to the logs of that run give 4.49 pA/rtHz for ML against 4.40 pA/rtHz from .noise, a ratio of 0.981, and a supply current of 47.16 uA against a budget of 40.01 uA, a ratio of 1.179. The budget leaves out the overshoot of both M5 into VCM at the start of phase 1, while BOOST comes down from near VDD. In the waveform of the run at commit 2bc0ffe the VCM current peaked near 71 uA about 55 ns into phase 1, against about 20 uA on the plateau, and VCM gave 3.4 uA more on average than the budget held for it. Both runs were on the schematic before the clamp of BOOST, which now keeps BOOST about a pmos threshold above MIRROR during the fall and shortens the overshoot.
