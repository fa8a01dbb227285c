Design review
=============

Each finding of the design review of the plan is kept here with the case that showed it, its severity, the change to the plan and what covers it now. Where the covering part is not built yet, the table names it, and ``signoff/pending`` holds its row. The findings R1 to R12 and S1 to S2 concern the plan, W1 to W5 the change that closes the pulse window, D1 to D6 the steering drivers as first built, B1 to B8 the booster of a1 as first built (attempt 6), N1 to N5 the change that makes the sizing code a model of every binding row, and R9-1 to R9-10 the pull-down of a1 as first built (attempt 9). Separate reviews worked the drivers, the booster and the pull-down on the schematic at the corners where each fault is worst.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - With a fixed charging level no C meets the peak row at ss_bcs and -40 C and the edge row at ff_wcs and 125 C. Trimmed at 27 C, the charge still grows 6 to 7 % from -40 to 125 C.
     - Trim units in the MIM array, a charging level that tracks the plateau gate voltage, a steep turn-off of M5 and a small load on a1.
     - The trim search from pin measurements and its table, the tracking charging level, the pulse and jitter rows at all 21 conditions on the schematic, and eight attempts recorded in the sizing study. The window is not closed, and the peak and edge rows stand in the pending list. Not built yet: the crossing run.
   * - R2
     - high
     - The matching budget left out M3 and the path by which M1 also lowers the plateau. 100 um2 devices give 2.9 to 3.2 % against the 3 % row.
     - A budget from charge sensitivities per mV measured at -40 C, aiming at 2.4 %, with M1 the largest.
     - The sensitivity table of the kept design in the sizing study (``make sensitivity``), which covers every transistor and capacitor of half P at tt and -40 C and gives a sigma of 3.84 % for the difference of the halves, and the halves row on the schematic, whose 30 samples gave 3.89 % there. The row misses and stands in the pending list.
   * - R3
     - high
     - With complementary edges both steering switches are off for about 70 ps, and the raw output peak reaches 2.6 to 4.3 times the mean against 1.6.
     - Make-before-break steering drive with the crossing above the switch source plus a threshold, and small switches.
     - The make-before-break drive of ``benches/stimulus.spice``, the peak and residual rows on the schematic, and the steering bench with the crossing moved 50 ps either way, held at 1.6 by two rows of the project at the ss corners and -40 C. Not built yet: the same rows after extraction.
   * - R4
     - high
     - A netlister that copies the layout lets a doubled MIM array pass LVS.
     - The netlister reads the parameter file alone.
     - ``lofts::netlist`` writes every tiled instance from ``cells/instances.tcl`` alone, and ``netlist-placed-NAME`` in ``tests/netlist.test`` compares what each procedure placed with it. The library's fault ``top_via_removed`` changes the layout alone and fails lvs. Not built yet: the DAC's layout-only faults.
   * - R5
     - medium
     - Unit sizes frozen before the sizing study would force redrawn cells and reworked tilers.
     - Provisional units first, final units from the sizing study, tilers after it. A new unit is a new leaf cell.
     - The switch and MIM units were redrawn as new leaf cells from the sizing study and the first ones retired, before any tiling procedure was written.
   * - R6
     - medium
     - With M5 of one or two units a 10 % change is a fraction of a unit.
     - M5 of each half is a multiple of ten units, and the mirror tiler takes unequal counts per half.
     - The mirror procedure takes the output count of each branch apart, lofts_mirror_dac takes them from m5p_units and m5n_units, and ``pattern-unequal-halves`` in ``tests/pattern.test`` centres a mirror with 11 units in M5P and 10 in M5N. The mirror unit carries 1 uA so that ten units give the plateau. Not built yet: the two M5 faults of the DAC.
   * - R7
     - medium
     - A Monte Carlo row without corners runs at the typical corner only.
     - The locked halves row names tt, ss_bcs and ff_wcs at three temperatures.
     - The locked limits of the DAC and the halves bench, which runs its 30 fixed-seed samples at the nine conditions in CI, and ``make monte-carlo``, which runs 200 samples at all 21 conditions outside CI. The row misses at every condition, at worst 15.66 % at ss_wcs and -40 C with 200 samples, and stands in the pending list.
   * - R8
     - medium
     - A library configuration with no bench row can never pass.
     - The fixed-seed Monte Carlo on the tiled mirror and pair as binding rows of the library.
     - The match bench (``benches/match.sp``) on the extracted lofts_mirror_dac and lofts_pair_n5, 30 fixed-seed samples at tt, ss_wcs and ff_bcs and three temperatures, and ``tests/match.test``, which compares the sigma of each figure with a hand figure from the kit's mismatch parameters. Both rows run and miss with the 2 um by 2 um unit, and stand in the pending list with their figures.
   * - R9
     - medium
     - A bare device leaf breaks LU.b.
     - Each device leaf is signed off in a check cell with its tap row, each tiled primitive inside its guard ring.
     - drc of the five check cells, the ringed switch and the eight tiled instances, each inside its guard ring, in ``signoff/lofts.toml``, and the guard-ring check on every ringed cell.
   * - R10
     - medium
     - The gate-channel charge of the triode M3 loads the falling node and pulls the shared M3/M4 gate line by 57 mV with 32/4 um cascodes.
     - The fall model includes the triode M3 and the kickback, and the bias lines are decoupled or split per half.
     - The sizing code's R.2 term with the channel of M3 and its comparison with ngspice (``make sizing``), the decoupled bias lines of the schematic, and the jitter and noise rows on the schematic.
   * - R11
     - low
     - The jitter figure and the residual current differ by a factor of about 140, and the static noise bench misses the duration noise of M1.
     - The jitter figure times Q is compared with the edge current times 1 ns, and the charge noise with the spectrum plus the duration term.
     - ``crosscheck-edge`` in ``tests/crosscheck.test`` for the jitter bench, and the transient-noise cases of ``tests/trnoise.test`` for the noise bench at tt and 27 C. The transient plateau noise lies within 10 % in power of .noise (11.02 against 11.61 pA/rtHz), the charge noise of 40 pulses at 1.32 times the spectrum term plus the duration term in power, and the charge change that M1's noise alone makes follows the duration term with a slope of 0.963. With the booster M1 hardly reaches the plateau, so on the kept design the duration term holds 11 % of the charge noise power rather than about half.
   * - R12
     - low
     - Default tolerances moved the 1 ns charge step by 8 %.
     - The jitter bench runs at reltol 1e-5 and chgtol 1e-18.
     - The tolerances of ``benches/jitter.sp``, and ``crosscheck-tolerance``, which reruns the jitter bench at default tolerances at ff_wcs and 125 C and wants the charge step within 2 %. Since the steering drivers that case is a listed miss of ``tests/misses``, with 2.6 % on the kept design, and the bench keeps its tight tolerances.
   * - S1
     - high
     - Sign-off takes each corner's trim code from the corner name, which a chip cannot know. A chip with C 10 % low left at the middle code gives a peak ratio near 1.70.
     - The trim code is found at 27 C by a procedure from pin measurements alone, and the trim search uses that procedure.
     - The trim search, which picks the code from the static plateau and the mean OUTP current alone. Not built yet: the trim procedure in the datasheet.
   * - S2
     - medium
     - No figure reports the plateau current. The ratio rows do not see a plateau of 7.4 uA, and the noise and supply rows become easier.
     - The pulse and noise benches print the plateau current at nominal Iref0, and it must lie within a stated tolerance of 10 uA at every condition.
     - The plateau_current row of the project on the pulse bench, and static_ua, which the noise bench prints. Not built yet: a row that holds static_ua.
   * - W1
     - medium
     - The charging source gives 2 Iref1 and M1 takes Iref1 in both phases, so the clamp conducts only through the slack of M1 leaving saturation late in phase 2. The margin is not designed.
     - The pulse bench prints the charge that the clamps return to VREF in each phase 1, and a project row holds it above a stated minimum at every condition.
     - The clamp_charge row (at least 0.55 pC, three sigma of the charging source, its bias branch and M1 for each half, from the sizing study) at all 21 conditions, where attempt 8 gave at least 0.982 pC (ss_bcs, -40 C) with a charging source of 11 uA, and ``crosscheck-clamp``, which compares the figure with the charge balance of the top plate. The clamp_charge_mismatch row holds the same figure of the halves bench at 0.55 pC in each of its 270 samples, where attempt 8 gave at least 0.828 pC (ss_bcs, -40 C).
   * - W2
     - high
     - A window narrower than one trim step plus the drift from 27 C cannot be hit. Near the hot end the edge figure moves about four times as fast as the pulse width.
     - The study prints the window at every process and capacitor corner beside the trim step and the drift, and a design is kept only where the window is wider than both. Otherwise the trim gets a fifth bit of 1 % steps.
     - The trim window of the sizing study (``make window``, ``dac/window_table.txt``) and ``tests/window.test``. With attempt 8 only ss_bcs has a window wider than the step plus the drift, and the corners do not overlap. The fifth bit stands in ``signoff/pending`` as unbuilt:case:trim_fifth_bit until the window opens.
   * - W3
     - high
     - A booster on a1 loads the fall and adds its offset to the mismatch. An input sized for the mismatch budget takes the hot edge figure to about 0.08 %/ns.
     - The booster's input gate enters the a1 load of the sizing code and its offset the mismatch budget, and the study compares it with units at a lower gm/Id.
     - The gate of MB in Tlin of the sizing code (``tests/sizing.test``), and the comparison with units of 2 um by 8 um in the sizing study, which met the noise row but drooped by 4.7 to 5.9 % and fell too slowly for C of more than 17 MIM units. The fall from half the plateau to a tenth took 33.5 ns against 32.8 ns without the booster at tt and 27 C, 25.7 against 26.8 ns at ss_bcs and -40 C and 51.0 against 53.3 ns at ff_wcs and 125 C (attempt 7 against attempt 5 at the trim codes of attempt 5). The plateau_droop row at all 21 conditions, where attempt 8 gave at most 1.98 % (sf, 125 C). The sensitivity table of the kept design gives +1.110 and +0.881 % of charge per mV for the two units of MB, 1.38 % per half for one sigma, and the halves row on the schematic, which misses and stands in the pending list.
   * - W4
     - high
     - The drop of the 0.3/0.13 um clamp switch is part of the charging level and spreads it by about 6 mV per half, 4.3 % on the halves row.
     - The clamp switch is sized for a drop of a few mV at ss_bcs, -40 C and 1.08 V, and the clamp switch and the replica enter the mismatch budget.
     - The sensitivity table of the kept design, where the clamp switch moves the charge by 0.067 % per mV and, with its sigma of 19.75 mV, by 1.31 % per half for one sigma, and the clamp replica by 0.17 %. Not built yet: the resized clamp switch, with its row in ``signoff/pending`` as unbuilt:case:clamp_switch_drop.
   * - W5
     - medium
     - Opening M5's path in phase 1 costs a spike near 25 uA, and lowering a1 in phase 1 a slow start that loses about 5 % of the charge.
     - The warm start stays, and the booster and drivers are paid for by Iref0 of 5 uA, a small booster bias or both, with the supply total shown before an attempt is run.
     - The warm start of the schematic, the supply split of the sizing study before attempts 6, 7 and 8, and the supply row at all 21 conditions, where attempt 8 gave at most 49.1 uA (ff_wcs, 125 C). Iref0 is 5 uA with a 2:1 mirror to M5, and the booster chain takes 6 uA. A probe that reset BOOST to IREF in phase 1 started each pulse at 11.3 uA, which had come down only to 10.4 uA after 80 ns at tt and 27 C, so BOOST keeps its own level in phase 1.
   * - D1
     - medium
     - The make waits for the sense, so part of the plateau goes to VCM at the start of every pulse, 1.68 % of the charge at ss_bcs and -40 C, which raises the peak ratio from 1.701 to 1.730.
     - None yet. A sense that released the VCM switch near 1.0 V gave glitch ratios of 1.09 to 1.17 at tt and 27 C in the probes of the driver, and the sense that replaced the first one after D2 and D3 waits longer. The trim takes up the constant part of the loss.
     - The peak and steering_glitch rows at all 21 conditions, where attempt 5 gave a peak ratio of at most 1.71 and a glitch ratio of at most 1.020 and attempt 8 at most 1.59 and 1.050, and the make delay of ``make driver``. The open part stands in ``signoff/pending`` as unbuilt:case:driver_make_delay.
   * - D2
     - medium
     - The channel of the long sense device filled from the sense node when the sensed gate rose, and kicked that node to 1.70 V at ss_bcs and -40 C on every data edge.
     - Each sense is a skewed inverter whose weak pull-down, a 0.15/1 um device, discharges a gate capacitor of 2 um by 3 um, so the channel charge of the switching devices is small against the node.
     - The peak of both sense nodes in ``make driver``, where the sense nodes stay below 1.204 V at every condition.
   * - D3
     - medium
     - The sense delay rested on a node of a few fF, so 2 fF of wiring moved the make and break from 2.67 ns to 3.74 ns at ss_bcs and -40 C, and 1 fF between the halves gave about 0.25 % of the charge.
     - The delay is set by the gate capacitor of about 90 fF on each sense node.
     - The make delays of ``make driver`` on the schematic. Not built yet: the driver timing on the extracted netlist, with its row in ``signoff/pending`` as unbuilt:case:driver_extracted.
   * - D4
     - low
     - The output switch has its gate at the VDD of the DAC and acts as a source follower, so the drain of M5 and the plateau follow VDD, 4.65 uA/V at ss_bcs and -40 C.
     - A bench from VDD to the static plateau, and a gate level that does not follow VDD where the bench shows the need.
     - Not built yet: the supply-rejection bench, with its row in ``signoff/pending`` as unbuilt:case:supply_to_plateau.
   * - D5
     - low
     - The gate that opens a switch first dropped from 90 % to 50 % of VDD within 31 to 40 ps, by charge sharing with the node between the switching device and its limiter, and only the rest of the edge was slow.
     - The kept driver has a shorter pull-down limiter, and the first half of the edge takes about 100 ps at ss_bcs and -40 C. The manual of the DAC states the two parts of that edge. The glitch is held by the make-before-break order and the steering_glitch row.
     - The steering_glitch row at all 21 conditions, at most 1.020 in attempt 5 and 1.050 in attempt 8, where it misses at eight conditions.
   * - D6
     - low
     - The output switch turns on when DPB falls, so DPB times the start of the pulse at 0.87 %/ns of the charge, while the plan named DP.
     - The pins table states that DPB and DNB time the start and must be gated by PHI2 like DP and DN.
     - The pins table of the manual of the DAC, and the steering bench, which moves DPB 50 ps either way at the ss corners and -40 C.
   * - B1
     - high
     - The load current of the booster sets a1, so the noise of ML, MQ and M8 reaches OUTP five times over, the ratio of the M5 current to the booster current. On the first booster the plateau noise was 23.3 pA/rtHz at tt and 27 C, 23.1 at ss_wcs and -40 C and 22.2 at ff_wcs and 125 C, against 10.2 before the booster.
     - MB, ML, MQ and M8 are stacks of units in series, and M2, M1 and M7 stacks of two, so that each device of the chain has more gate area at the same current (attempts 7 and 8). A differential booster that compares a1 with MIRROR, which the review proposed, is not built. The sizing study gives the noise floor of the single booster.
     - The plateau_noise row at all 21 conditions, where attempt 8 gave at most 12.01 pA/rtHz (tt, -40 C). The row stands in ``signoff/pending``.
   * - B2
     - high
     - The offset of MB reaches a1 one for one. One hundred mismatch samples of the static plateau gave a difference between the halves of 4.0 % for one sigma at tt and 27 C and 4.65 % at ss_bcs and -40 C, against 2.9 % before the booster, and MB against M5 alone gave 3.8 %. Twenty samples of the pulse charge gave 8.3 % at ss_bcs and -40 C.
     - MB is a stack of two by four units in attempts 7 and 8, four times the gate area of the first booster.
     - The halves row on the schematic, where attempt 8 gave abs(mean) + 3 sigma of 6.32 to 15.17 %. The row stands in ``signoff/pending``.
   * - B3
     - medium
     - BOOST ran up towards VDD at about 3 mV/ns through the fall and into phase 1, to 0.70 to 1.17 V. a1 then followed the recharging top plate 72 to 122 mV above its set point, both M5 drew up to 85 uA into VCM at ff_wcs and -40 C, and the gates of M6 and MBC kicked IREF by -56 and +46 mV at ss_bcs and -40 C. The overshoot cost about 2.75 uA of supply, and moving the start of phase 2 by 1 ns moved the charge by 0.099 %/ns against 0.056 %/ns before.
     - Attempt 8 clamps BOOST a pmos threshold above MIRROR with a stack of two pmos units. The cascode gates stay on IREF.
     - The supply row at all 21 conditions, where attempt 8 gave at most 49.1 uA (ff_wcs, 125 C). The rest of the overshoot stands in ``signoff/pending`` as unbuilt:case:booster_recovery.
   * - B4
     - medium
     - The loop through a1 had a phase margin of 37.3 degrees at ss_bcs and -40 C (44.5 at ss_wcs and 46.1 at sf, both at -40 C), and a step of 0.1 uA into BOOST overshot by 13 % and settled within 2 % only after 95 ns.
     - None yet. The compensation stays at 7 MIM units, because more capacitance slows the recovery in phase 1 and adds to the droop at 125 C.
     - The plateau_droop and steering_glitch rows at all 21 conditions. The margin stands in ``signoff/pending`` as unbuilt:case:booster_margin, with the capacitance of a1 after extraction.
   * - B5
     - medium
     - The steering switch drops 240 mV at 10 uA at ss and -40 C, so M6 runs 84 mV below its saturation voltage and M5 sees 31 mV less drain voltage than M2 (plateau 9.666 uA). At ss_bcs and -40 C and 1.08 V the margin is -149 mV and the plateau 9.08 uA.
     - None yet. M5 and MB still see equal drain voltages, which is what sets the plateau. The crossing at 1.08 V is run in the next issue.
     - The plateau_current row at all 21 conditions, where attempt 8 gave 9.75 to 10.18 uA. Not built yet: the crossing run, unbuilt:run:crossings.
   * - B6
     - high
     - The edge row fails at 125 C, 0.0767 %/ns at ff_bcs and 0.0549 %/ns at tt on the codes of attempt 5, and no code at ff_bcs holds both rows. The booster holds the plateau longer, but the fall from half the plateau to a tenth is unchanged, 32.6 against 32.8 ns at 27 C and 47.8 against 46.7 ns at 125 C.
     - The fast tail of the next issue.
     - The edge row at all 21 conditions and the trim window of each attempt. The row stands in ``signoff/pending``.
   * - B7
     - low
     - The supply reached 47.6 uA at ff and 125 C, and 48.1 uA at code 4, about 2.75 uA of it from the overshoot of B3.
     - The clamp of B3, and the supply split of the sizing study before each attempt.
     - The supply row at all 21 conditions.
   * - B8
     - low
     - The op deck of the sizing code still had M3 on IREF and no booster, and its Tlin was off by 33 %.
     - The sizing code models the booster, M6, the stacks and the gate of MB in the load of a1, and checks the stack heights against the netlist.
     - ``tests/sizing.test``, and the predicted and simulated times of the sizing study.
   * - N1
     - high
     - At C near 1.3 pF the halves row closes the timing window. An M5 with the gate area that its share of the halves row needs puts about 0.76 pF on a1, and the fall through it leaves no ratio where the cold peak row and the hot edge row both hold. Doubling C reopens the window and costs about 11 uA of supply.
     - C and I1 are variables of the design model (``dac/model.tcl``), with their area and supply charged to them. No point of the map meets the halves, peak, edge and supply rows together, so the design step took a structural change, the pull-down of a1 once the output has fallen to 80 %, which takes the fall out of the window.
     - The map of ``make model`` (``dac/model_map.txt``), crosscheck-model-charge, crosscheck-model-peak and crosscheck-model-fall, and the edge row at all 21 conditions, met on the schematic by attempts 9 to 11 (worst 0.0266 %/ns at ff_bcs and 125 C on attempt 11), against 0.0844 %/ns on attempt 8.
   * - N2
     - high
     - The white noise of M5, of M2 through the 2:1 mirror and of a booster of 1 uA per half already takes more than half of the 36 (pA/rtHz)^2 that the noise row allows, and the flicker noise of the rest then needs gates of 1.3 to 1.7 pF on a1.
     - The model carries the flicker and white noise of every device at its own current and the gain of the booster chain. Its map gives 7.6 pA/rtHz for the booster and its chain at 5 uA, at 53.7 uA of supply, and 4.1 pA/rtHz without the booster, where the droop and area rows then miss. The kept design keeps the booster at 2 uA, and the noise row stays pending.
     - crosscheck-model-noise at tt and 27 C, and the noise row at all 21 conditions, which attempt 11 misses (Sizing study of the SSI DAC, section Attempts 9 to 11, pull-down of a1).
   * - N3
     - medium
     - A lower gm/Id in M5 raises a1, and at ss_bcs, -40 C and 1.08 V each 0.1 V on a1 comes out of the swing, so the charging source, the clamp and the booster output run out of room where CI, at 1.2 V only, does not look.
     - The model holds the margins of the charging path, the booster output and the IREF pin at ss_bcs, -40 C and 1.08 V. It found that the clamp switch of 0.3 um did not conduct there at all, and the clamp switch is now 2 um. The design step ran the pulse bench at 1.08 V on the kept design.
     - crosscheck-model-headroom against the static bench at ss_bcs and -40 C, and the pulse bench at 1.08 V at ss_bcs and -40 C and at ff_wcs and 125 C on attempt 11 (the section on attempts 9 to 11).
   * - N4
     - medium
     - The CI time on 2 cores of the extracted DAC is not known before the design is fixed, and a run time that follows the device count would take the transients alone to about 51 minutes.
     - ``make extracted-time`` times the jitter bench of one half with its capacitor array and the bias decoupling from their pex netlists, and with the tiled mirror. The time per iteration follows the MOS count. The model gives the CI time on 2 cores of each point on the schematic and after extraction, and no trim search runs per mismatch sample.
     - The timed transients and the CI times of the sizing study (section Run times), where the model predicts about 81 minutes of ``.ci/run`` on 2 cores for the extracted DAC of the kept design.
   * - N5
     - medium
     - A trim of each half leaves 3.7 % of 3 sigma from 3 % steps alone, leaves about a fifth of the mismatch at -40 C and 125 C, and would trim away a fault that widens one half's M5 by 10 %.
     - The model gives the halves row with a trim of each half in 1 % steps, from its step and the change of each device's share from 27 C. On attempt 8 it leaves 6.84 % against 14.82 %, still more than twice the row, so the design takes no trim of each half, needs no second set of trim pins, and the M5 fault stays on spec:half_charge_mismatch.
     - The map of ``make model``, model-trimmed-step in ``tests/model.test``, and the halves row at its nine conditions.
   * - R9-1
     - high
     - MPD held a1 at VSS while the gate of M3 stayed high, so M3 drained the top plate to about 10 mV in every period. The clamp charge fell to 0.263 pC at ss_bcs and -40 C (row 0.55 pC), and at 1.08 V the clamp did not settle before phase 2, the charge fell by 10 % and the peak ratio reached 1.604 to 1.624 at the slow corners and -40 C.
     - Attempt 11 drives an nmos from BOOST to VSS from the same PULL, so M3 turns off with M5 and keeps the rest of the top plate.
     - The clamp_charge and clamp_charge_mismatch rows at their conditions and the pulse bench at 1.08 V on attempt 11 (Sizing study of the SSI DAC, section Attempts 9 to 11, pull-down of a1).
   * - R9-2
     - high
     - The supply reached 51.66 uA at ff_bcs and 125 C. The sense load draws 0.81 uA all the time, and once SENSE is parked a pmos threshold above MIRROR the trip inverter conducts 1.7 uA until a1 recovers in phase 1.
     - Attempt 10 weakens the pmos of the trip inverter, and attempt 11 halves the sense current and keeps the top plate, which the charging source then need not refill.
     - The supply row at all 21 conditions on attempts 10 and 11.
   * - R9-3
     - medium
     - Phase 1 restarts a1 and the top plate from VSS, BOOST saturates, and at ff and 125 C the loop has not settled when phase 2 starts. The droop reached 2.23 % at ff_bcs and 125 C and the glitch 1.0305 at ff_wcs and 125 C.
     - None yet. Keeping the top plate in attempt 11 does not cure the droop, which then sits at the end of the plateau.
     - The plateau_droop and steering_glitch rows at all 21 conditions, which stand in ``signoff/pending``.
   * - R9-4
     - medium
     - The trip comes 21 to 27 ns after the output passes 80 %, at 29 to 52 % of the plateau, because about 1 uA charges SENSE slowly, and MPD then stays on for 35 to 45 ns. A shift of 3 sigma in the single unit of MS moves the charge by -1.8 to +1.4 %, about 0.5 % per half for one sigma.
     - MS is a stack of two units in attempt 11. A cascode or hysteresis on SENSE is not built.
     - The halves row at its nine conditions and ``make sensitivity`` on the kept design, which gives the share of MS.
   * - R9-5
     - medium
     - M1 draws Iref1 from TOP as soon as S1 opens, so ending phase 1 1 ns early moves the charge by -0.74 to -0.80 %/ns, in attempt 8 as well.
     - None yet. The jitter row moves only the phase-end edge.
     - ``signoff/pending`` as unbuilt:case:phase1_length.
   * - R9-6
     - medium
     - The cascode M6 runs out of saturation at ss and sf and -40 C, by 82 mV at 1.2 V and 154 mV at 1.08 V, the static plateau moves from 9.97 to 10.48 uA between 1.08 V and 1.2 V, and M9 keeps only 9 mV of margin at ss, -40 C and 1.08 V.
     - None yet. It is B5 at 1.08 V.
     - ``signoff/pending`` as unbuilt:case:cascode_headroom, and the crossing runs.
   * - R9-7
     - low
     - The loop through a1 has 38.9 degrees of phase margin at ss_bcs and -40 C with the top plate at 0.70 V, from a loop-gain run that breaks the loop at the gate of M3. The load of the pull-down on a1 costs 0.7 to 1.0 degrees.
     - None yet. It is B4 with the pull-down.
     - ``signoff/pending`` as unbuilt:case:booster_margin.
   * - R9-8
     - low
     - At ff and 125 C M5 carries 0.35 to 0.42 uA with a1 at VSS, which sets the residual of the edge_residual stretch row near 4 % and most of the 0.03 %/ns of the edge row there.
     - None yet, for example an M6 opened after the trip.
     - The edge_residual stretch row, which signoff prints.
   * - R9-9
     - low
     - PULL is driven to -0.37 to -0.39 V at every phase end, and to -0.53 V from a start-up with PULL high, which forward-biases the drain junction of XPR when hot.
     - None yet, for example a reset of PULL in phase 1.
     - ``signoff/pending`` as unbuilt:case:pull_node_below_ground.
   * - R9-10
     - low
     - The Circuit section and the Pins table of the manual did not describe the pull-down, and the schematic's comments claimed a trip near 80 % and a pulse of a few ns.
     - The manual describes the pull-down and the load on PHI2B, and the comments give the trip and the pulse as measured.
     - The manual (SSI feedback DAC, sections Circuit and Pins).
