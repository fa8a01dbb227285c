Sizing study of the SSI DAC
===========================

The study sizes the DAC so that every timing row holds at all 21 conditions, the seven corners at -40, 27 and 125 C. Attempt 5 is the kept design. Until the layout exists, sign-off judges each row on the schematic, as the item ROW/schematic. Every attempt below names its parameters and the worst figure of each row, first at ss_bcs and -40 C and at ff_wcs and 125 C, where the pulse sits nearest the two edges of the timing window.

Sizing code
-----------

``dac/sizing.tcl`` (``make sizing``) takes the clock frequency, the 10 uA plateau, VREF, a margin before the end of phase 2 and device data from an operating-point run of bare kit devices at the plateau bias (``dac/sizing_op.sp``). From equation 5 of the SSI paper, extended with the channel of the triode M3 (design review R10), it predicts

.. math::

   T_{sat} = \frac{C (V_{chg} - V_{a1} - V_{dsat3}) + (C + C_{ch3})(V_{dsat3} - V_{ds3,deep})}{I_{ref1}}, \qquad
   T_{lin} = \frac{(C + C_{g5} + C_{gb} + C_{ch3})(V_{a1} - V_{th5})}{I_{ref1}}

where Tsat covers regions R.1 and R.2 and Tlin region R.3. Vchg is the charging level of TOP, which was VREF itself in attempts 1 and 2 and is the clamp level of the tracking design, measured on a replica clamp with its switch. Vds3,deep is the drain voltage of M3 in deep triode, carrying Iref1 with its source at the threshold of M5. In the booster design the operating-point run closes the booster loop as the schematic does, so Va1 is the gate voltage of MB at its load current and the gate of M3 is the booster output. Cgb is the gate capacitance of MB, which loads a1 beside M5. C is the largest whole number of MIM units, with the trim at mid-code, for which Tsat + Tlin ends the margin before phase 2 ends. The code keeps the trim groups binary and checks that they reach at least -15 % and +15 % of C in steps of at most 3 %, which holds for 34 to 46 units at mid-code. It writes ``dac/ssi_dac_params.spice`` and then simulates the pulse at tt and 27 C. The simulated Tsat ends when V(TOP) - V(a1) falls to Vds3,deep, and Tlin when a1 falls to Vth5. Before it runs, the code checks that every cascode runs at the current density of M4 and the booster at that of M2. It also prints the static supply split, the average current from the supplies over one period with each M5 on all period. The pulse of half P counts as output current, and the clamp current into VREF is left out.

.. list-table::
   :header-rows: 1

   * - design
     - margin
     - C at mid-code
     - Tsat predicted / simulated
     - Tlin predicted / simulated
     - sum predicted / simulated
   * - attempts 1 and 2, commit 381034a
     - 60 ns
     - 40 units of 38.3 fF, 1.53 pF
     - 120.8 / 131.7 ns
     - 13.1 / 3.0 ns
     - 133.9 / 134.7 ns (-0.6 %)
   * - attempts 3 and 4, commit a652323
     - 60 ns
     - 45 units of 31.1 fF, 1.40 pF
     - 113.1 / 140.5 ns
     - 19.7 / 6.0 ns
     - 132.9 / 146.5 ns (-9.3 %)
   * - booster design, commit f694825
     - 60 ns
     - 45 units of 31.1 fF, 1.40 pF
     - 113.5 / 132.1 ns
     - 19.1 / 15.9 ns
     - 132.6 / 148.0 ns (-10.4 %)

The split between Tsat and Tlin is not predicted well. In the simulation a1 does not wait at its plateau until M3 is in deep triode. It droops through R.1 and falls through most of R.2, so when V(TOP) - V(a1) reaches Vds3,deep only the last few mV of the fall remain. The timing window depends on the sum. For the tracking design the sum is 9 % short, because the top plate also carries the clamp and the charging switch, which the model leaves out. For the booster design it is 10.4 % short, and the static supply split of the same run totals 38.0 uA.

Attempt 1, fixed charging level
-------------------------------

The first attempt charges C to VREF itself, with the provisional units of the library.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - mirror unit, M1, M2, M5
     - W/L = 2 um / 2 um, 10 units each, M5 10 units in each half
   * - cascode M3, M4
     - W/L = 2 um / 2 um, 10 units each
   * - switches
     - W/L = 1 um / 0.13 um, dummies 0.5 um
   * - C
     - 32 fixed units and trim groups of 1, 2, 4 and 8 units, 40 units (1.53 pF) at mid-code
   * - bias line decoupling
     - 26 MIM units on each line
   * - VREF, VCM, Iref0
     - 1.1 V, 0.6 V, 10 uA

The figures are from ``signoff run signoff/ssi_dac.toml`` on the schematic at commit 381034a, which ran the pulse, jitter and steering benches at every condition. The plateau row was added afterwards, and its figures are from the same design at commit bd78f6d.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_bcs, -40 C
     - ff_wcs, 125 C
     - worst of 21
   * - edge_charge_per_ns
     - 0.05 %/ns
     - 0.0023
     - 0.0614
     - 0.0614 at ff_wcs, 125 C
   * - peak_current
     - 1.6
     - 4.18
     - 2.82
     - 4.18 at ss_bcs, -40 C
   * - supply_current
     - 50 uA
     - 44.8
     - 50.2
     - 50.2 at ff_wcs, 125 C
   * - plateau_current (project)
     - 9.5 to 10.5 uA
     - 10.7
     - 13.9
     - 13.9 at ff_wcs, 125 C
   * - edge_residual (stretch)
     - 0.5 %
     - 0.11
     - 4.23
     - 4.23 at ff_wcs, 125 C
   * - steering_peak_early
     - 1.6
     - 4.15
     - not run
     - 4.15 at ss_bcs, -40 C
   * - steering_peak_late
     - 1.6
     - 4.28
     - not run
     - 4.28 at ss_bcs, -40 C

Only one condition misses the edge row and one the supply row, both at ff_wcs and 125 C, where the pulse runs longest. Every condition misses the peak row, for two reasons. The steering switches inject their gate charge into OUTP within the 100 ps of each edge, because under make-before-break drive a dummy switches one edge time after its own switch and cannot cancel the charge as it flows. At ss_bcs and -40 C the raw peak is then near three times the plateau. The plateau also droops by about a quarter through phase 2, because a1 follows the drain of the 2 um cascode M3 with a gain of about 1/36, so the plateau starts above its mean. The plateau is too high at every condition for the same reason. Moving the steering crossing by 50 ps either way changes the peak ratio at ss_bcs and -40 C by less than 3 %.

Probes after attempt 1
----------------------

Three probes of ``signoff sim`` on the schematic of attempt 1, with the switch width alone reduced to 0.3 um (dummies 0.15 um), point at the next attempts.

.. list-table::
   :header-rows: 1

   * - condition
     - figures with 0.3 um switches
   * - ss_bcs, -40 C
     - peak ratio 2.80, Q 0.94 pC, plateau 9.7 uA
   * - ff_wcs, 125 C
     - peak ratio 1.63, Q 1.95 pC, plateau 13.3 uA, 0.0507 %/ns

Smaller switches remove most of the glitch. The pulse charge then still differs by a factor of two between the two crossings, which is the empty timing window of design review R1 that the pulse-width tracking must close.

Attempt 2, trim alone
---------------------

The second attempt keeps every size of attempt 1 and applies the trim code that the trim search found for each corner (``make trim``) at a target ratio of 0.28. The codes were 7 at tt, 6 at ss_wcs, 9 at ff_bcs, 14 at ss_bcs, 2 at ff_wcs, 8 at sf and 6 at fs. The figures are from ``signoff run signoff/ssi_dac.toml`` on the schematic at commit 148ef7f.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_bcs, -40 C
     - ff_wcs, 125 C
     - worst of 21
   * - edge_charge_per_ns
     - 0.05 %/ns
     - 0.0025
     - 0.0323
     - 0.0323 at ff_wcs, 125 C
   * - peak_current
     - 1.6
     - 3.67
     - 3.25
     - 3.84 at ff_bcs, -40 C
   * - supply_current
     - 50 uA
     - 45.3
     - 49.1
     - 49.1 at ff_wcs, 125 C
   * - plateau_current (project)
     - 9.5 to 10.5 uA
     - 10.9
     - 13.8
     - 13.8 at ff_wcs, 125 C
   * - edge_residual (stretch)
     - 0.5 %
     - 0.13
     - 1.99
     - 1.99 at ff_wcs, 125 C
   * - steering_peak_early
     - 1.6
     - 3.64
     - not run
     - 3.64 at ss_bcs, -40 C
   * - steering_peak_late
     - 1.6
     - 3.76
     - not run
     - 3.76 at ss_bcs, -40 C

The trim brings the edge and supply rows inside their limits at every condition. The peak row still misses everywhere. With the fixed charging level, the charge still moves with temperature after the trim at 27 C (at tt the peak ratio runs from 3.09 at 125 C to 3.69 at -40 C), and the glitch of the 1 um steering switches sits on top.

Probes after attempt 2
----------------------

Nine probes of ``signoff sim`` on attempt 2 with 0.3 um switches, alone and with cascodes of 4 um and 8 um length, at the trim codes of attempt 2, gave these peak ratios.

.. list-table::
   :header-rows: 1

   * - variant
     - ff_bcs, -40 C
     - ss_bcs, -40 C
     - ff_wcs, 125 C
   * - 0.3 um switches
     - 2.33
     - 2.45
     - 1.88
   * - and 4 um cascodes
     - 2.25
     - 2.36
     - 1.82
   * - and 8 um cascodes
     - 2.15
     - 2.27
     - 1.76

At -40 C the pulse is short, 1.07 to 1.33 pC against 1.69 pC at ff_wcs and 125 C, because the swing of TOP from a fixed VREF shrinks as the gate voltage of M5 rises in the cold. Longer cascodes flatten the plateau a little but lengthen the fall (the residual at ff_wcs and 125 C rose from 3.3 % to 8.2 %). The charge must follow the gate voltage of M5, which the tracking charging level of attempt 3 provides.

Attempt 3, tracking charging level
----------------------------------

The third attempt charges TOP to VREF plus the gate voltage of a replica of M5, so that the swing follows VREF. In phase 1 a pmos current source of twice Iref1 charges TOP through S1, and the diode-connected replica XMR, whose source reaches VREF through an nmos switch, clamps TOP and takes the rest of the current back into VREF. Iref1 drops to half of Iref0 to keep the charging current inside the supply row, so M1 and M3 have 5 units, and the smaller C needs a smaller MIM unit to keep the trim step under 3 %. The steering and charging switches are 0.3 um wide.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - mirror unit, M2, M5
     - W/L = 2 um / 2 um, 10 units, M5 10 units in each half
   * - M1, M3, M4
     - 5, 5 and 10 units of 2 um / 2 um
   * - charging source, bias branch, clamp
     - 5 pmos units at 2 uA each, XM7 2 units with a 1-unit pmos diode, clamp 5 units
   * - switches
     - W/L = 0.3 um / 0.13 um, dummies 0.15 um
   * - C
     - 37 fixed units of 4.5 um by 4.5 um and trim groups of 1, 2, 4 and 8 units, 45 units (1.40 pF) at mid-code
   * - VREF, VCM, Iref0
     - 0.35 V, 0.6 V, 10 uA

``make headroom`` gives the charging level at the end of phase 1 and the headroom of the pmos charging source, its source-drain voltage less its saturation voltage, with the trim at code 0.

.. list-table::
   :header-rows: 1

   * - condition
     - charging level
     - headroom of the charging source
   * - ss_bcs, -40 C
     - 0.831 V
     - 36 mV
   * - ff_wcs, 125 C
     - 0.656 V
     - 110 mV

A first choice of VREF of 0.45 V left the source 87 mV short of saturation at ss_bcs and -40 C, so VREF went down to 0.35 V.

The trim search at a target ratio of 0.33 chose 9 at tt, 5 at ss_wcs, 14 at ff_bcs, 14 at ss_bcs, 5 at ff_wcs, 8 at sf and 9 at fs. The figures are from ``signoff run signoff/ssi_dac.toml`` on the schematic at commit 8f9c12e.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_bcs, -40 C
     - ff_wcs, 125 C
     - worst of 21
   * - edge_charge_per_ns
     - 0.05 %/ns
     - 0.0104
     - 0.0847
     - 0.0847 at ff_wcs, 125 C
   * - peak_current
     - 1.6
     - 1.88
     - 1.64
     - 1.91 at fs, -40 C
   * - supply_current
     - 50 uA
     - 37.3
     - 45.6
     - 45.6 at ff_bcs, 125 C
   * - plateau_current (project)
     - 9.5 to 10.5 uA
     - 9.57
     - 12.17
     - 12.17 at ff_wcs, 125 C
   * - edge_residual (stretch)
     - 0.5 %
     - 1.05
     - 10.0
     - 10.0 at ff_wcs, 125 C
   * - steering_peak_early
     - 1.6
     - 2.07
     - not run
     - 2.07 at ss_bcs, -40 C
   * - steering_peak_late
     - 1.6
     - 1.80
     - not run
     - 1.80 at ss_bcs, -40 C

The tracking level removes the spread between the process and capacitor corners, so the trimmed pulses at one temperature now lie within a few percent of each other. The peak ratio falls from 3.8 to between 1.64 and 1.91. What remains is a spread with temperature. At every corner the charge and the plateau grow from -40 C to 125 C, the edge row misses at all seven corners at 125 C, and the peak ratio is worst at -40 C. Two causes are seen in the figures. The plateau rises by about 11 % from -40 C to 125 C because a1 sits further above the mirror node when the cascode's gain drops in the heat, and the fall lengthens because the turn-off swing of a1 grows with temperature. The edge row, met in attempt 2, misses here, so the next attempt lowers the trim target.

Attempt 4, lower trim target
----------------------------

The fourth attempt keeps the circuit of attempt 3 and lowers the trim target to 0.30, which ends every trimmed pulse earlier. The target cannot go much lower, because at ss_wcs code 0 already gives 0.299. The trim search chose 4 at tt, 0 at ss_wcs, 9 at ff_bcs, 8 at ss_bcs, 1 at ff_wcs, 3 at sf and 5 at fs. The figures are from ``signoff run signoff/ssi_dac.toml`` on the schematic of commit a25f872, which holds that target and table.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_bcs, -40 C
     - ff_wcs, 125 C
     - worst of 21
   * - edge_charge_per_ns
     - 0.05 %/ns
     - 0.0040
     - 0.0590
     - 0.0590 at ff_wcs, 125 C
   * - peak_current
     - 1.6
     - 2.10
     - 1.77
     - 2.10 at sf, -40 C
   * - supply_current
     - 50 uA
     - 36.9
     - 45.4
     - 45.5 at ff_bcs, 125 C
   * - plateau_current (project)
     - 9.5 to 10.5 uA
     - 9.49
     - 12.11
     - 12.11 at ff_wcs, 125 C
   * - edge_residual (stretch)
     - 0.5 %
     - 0.37
     - 6.47
     - 6.47 at ff_wcs, 125 C
   * - steering_peak_early
     - 1.6
     - 2.30
     - not run
     - 2.30 at ss_bcs, -40 C
   * - steering_peak_late
     - 1.6
     - 2.00
     - not run
     - 2.00 at ss_bcs, -40 C

The edge row now misses at the two ff corners at 125 C only, and the peak row misses everywhere by more than in attempt 3. Nine probes on attempt 4 at ff_wcs and 125 C and at sf and -40 C, with cascodes of 4 um and 8 um length or 4 um width, lengthened the fall in the heat (0.071 to 0.120 %/ns at ff_wcs and 125 C) and improved the peak ratio by at most 7 %, so none was taken further.

Steering drivers
----------------

From attempt 5 on, each half drives its steering pair through its own driver, described with the circuit of the DAC. The benches keep their 100 ps edges at DP and DPB. Two hazards shaped the driver in probes of earlier forms at tt and 27 C. A long device whose gate switches pours its channel charge onto the node that it drives, and a long-channel NAND or inverter on the switch gate pulled that gate to between -0.5 V and -0.6 V at each edge. The limiting devices therefore stay on, and only short devices switch. The break must also wait until the making gate has settled. A sense that released the other gate at about 1.0 V let the drain of M5 fall by 60 mV and draw the charge back from OUTP, which gave a glitch ratio of 1.17. The first driver that held the glitch row sensed each gate through a 0.15/12 um device, and the review of the drivers (D1 to D6 in the design review) found that the channel of that device kicked the sense node to 1.70 V. The sense of the kept driver discharges a gate capacitor of 2 um by 3 um through a 0.15/1 um device instead.

``make driver`` (``sim/driver.tcl`` with ``sim/driver.sp``) runs the pulse stimulus at every corner and temperature and measures the gates of half P. It gives the 10 % to 90 % edge times, the delay from the start of phase 2 to the crossing of the gates, the voltage at which they cross, the margin of that crossing over the switch source plus the threshold of the switch that turns on, and the peak of the two sense nodes. The table is from the run at commit ff37a55.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - rise, make / break (ns)
     - fall, make / break (ns)
     - make delay (ns)
     - crossing (V)
     - margin at the make (mV)
     - margin at the break (mV)
     - sense peak (V)
   * - tt
     - -40 C
     - 0.86 / 0.85
     - 0.70 / 0.69
     - 3.30
     - 1.188
     - 211
     - 42
     - 1.203
   * - tt
     - 27 C
     - 1.03 / 1.03
     - 0.96 / 0.95
     - 3.80
     - 1.188
     - 217
     - 70
     - 1.203
   * - tt
     - 125 C
     - 1.26 / 1.26
     - 1.45 / 1.45
     - 4.72
     - 1.187
     - 244
     - 127
     - 1.203
   * - ss_wcs
     - -40 C
     - 0.89 / 0.89
     - 0.70 / 0.70
     - 4.11
     - 1.190
     - 199
     - -16
     - 1.204
   * - ss_wcs
     - 27 C
     - 1.09 / 1.08
     - 0.96 / 0.96
     - 4.54
     - 1.190
     - 203
     - 17
     - 1.203
   * - ss_wcs
     - 125 C
     - 1.34 / 1.34
     - 1.50 / 1.50
     - 5.45
     - 1.189
     - 223
     - 75
     - 1.203
   * - ff_bcs
     - -40 C
     - 0.83 / 0.83
     - 0.70 / 0.69
     - 2.80
     - 1.186
     - 230
     - 107
     - 1.203
   * - ff_bcs
     - 27 C
     - 0.99 / 0.99
     - 0.94 / 0.95
     - 3.30
     - 1.185
     - 241
     - 133
     - 1.203
   * - ff_bcs
     - 125 C
     - 1.21 / 1.21
     - 1.39 / 1.42
     - 4.21
     - 1.186
     - 276
     - 189
     - 1.203
   * - ss_bcs
     - -40 C
     - 0.89 / 0.89
     - 0.70 / 0.70
     - 4.11
     - 1.190
     - 199
     - -17
     - 1.204
   * - ss_bcs
     - 27 C
     - 1.09 / 1.08
     - 0.96 / 0.96
     - 4.54
     - 1.190
     - 203
     - 16
     - 1.203
   * - ss_bcs
     - 125 C
     - 1.34 / 1.34
     - 1.50 / 1.50
     - 5.45
     - 1.189
     - 223
     - 74
     - 1.203
   * - ff_wcs
     - -40 C
     - 0.83 / 0.83
     - 0.70 / 0.69
     - 2.80
     - 1.186
     - 230
     - 107
     - 1.203
   * - ff_wcs
     - 27 C
     - 0.99 / 0.99
     - 0.94 / 0.95
     - 3.30
     - 1.185
     - 241
     - 133
     - 1.203
   * - ff_wcs
     - 125 C
     - 1.21 / 1.21
     - 1.39 / 1.42
     - 4.21
     - 1.186
     - 276
     - 190
     - 1.203
   * - sf
     - -40 C
     - 0.82 / 0.81
     - 0.72 / 0.73
     - 3.34
     - 1.191
     - 207
     - 13
     - 1.204
   * - sf
     - 27 C
     - 0.97 / 0.97
     - 1.00 / 1.00
     - 3.81
     - 1.190
     - 211
     - 44
     - 1.203
   * - sf
     - 125 C
     - 1.19 / 1.19
     - 1.47 / 1.48
     - 4.73
     - 1.190
     - 232
     - 101
     - 1.203
   * - fs
     - -40 C
     - 0.90 / 0.90
     - 0.66 / 0.68
     - 3.29
     - 1.186
     - 218
     - 75
     - 1.203
   * - fs
     - 27 C
     - 1.09 / 1.09
     - 0.92 / 0.91
     - 3.80
     - 1.185
     - 227
     - 101
     - 1.203
   * - fs
     - 125 C
     - 1.34 / 1.34
     - 1.42 / 1.42
     - 4.74
     - 1.185
     - 258
     - 157
     - 1.202

Every edge lies between 0.66 ns and 1.50 ns when measured from 10 % to 90 %, though a falling gate drops to half of VDD within about 100 ps at ss_bcs and -40 C. The gates cross between 1.185 V and 1.191 V, and the sense nodes stay below 1.204 V. Where the pair makes, at the start of phase 2, the crossing lies at least 199 mV above the switch source plus a threshold. Where it breaks, at the end of phase 2, the pulse has ended, the drain of M5 has risen to VCM, and the threshold of the VCM switch is highest at ss and -40 C. There the margin is -17 mV, and no gate drive from a 1.2 V supply can reach 0.6 V plus that threshold. The switch then carries only the last 0.05 uA of the fall, which it passes in weak inversion. The VCM switch opens 2.80 ns to 5.45 ns into phase 2, and the plateau that flows to VCM until then is lost to the pulse (design review D1).

Glitch and clamp limits
-----------------------

The steering_glitch row takes the greatest current of the first 8 ns of phase 2 over the current 10 ns into phase 2, so that the glitch is seen apart from the droop of the plateau. At a trim ratio r, the peak row allows a peak of 1.6 times 2r times the mean current of the pulse, 1.06 at r = 0.33 for a flat plateau. The row gives the glitch half of that room, a ratio of at most 1.03.

The clamp_charge row holds the charge that both clamps return to VREF in one phase 1 at 0.55 pC or more. The charging source gives each top plate about 2.45 pC in phase 1 and M1 takes about 1.91 pC over the period (tt and 27 C), so the clamp current is a small difference of two large charges. At ss_bcs and -40 C, where gm/Id is 9.3 /V for the pmos devices and 22.3 /V for M1 and 21.6 /V for M7, the kit's mismatch of 2.2 mV um (pmos) and 3.9 mV um (nmos) gives one sigma of 3.15 % in the charging current from the shared bias branch (M7 of 8 um2, XMP of 4 um2), 0.46 % from the charging source of the half (20 um2) and 1.94 % in the current of M1 (20 um2). Three sigma of the resulting charge is 0.26 pC for each half, so both halves together need 0.52 pC, which the row rounds up to 0.55 pC. ``crosscheck-clamp`` in ``tests/crosscheck.test`` compares the figure with the charge balance of half P's top plate, the charge that its charging source gives less the charge that M1 takes over the same period, doubled for both halves. At tt and 27 C, at commit 466bf14, the bench gave 1.090 pC and the balance 1.093 pC.

Trim window
-----------

The trim target is taken from a window of ratios at 27 C rather than chosen. ``make window`` (``dac/window.tcl``) measures every trim code at every corner. For each corner and code it runs the static bench at -40, 27 and 125 C, the pulse bench at 27 C and at -40 C, and the jitter bench at 125 C. Each ratio is the mean OUTP current over the static plateau at the same temperature, and at 125 C the mean current is the charge of the nominal jitter run over Ts. Every corner and code is one job in its own folder under ``build/window``, and five jobs run at a time. The table step fails on any missing or garbled result, and it writes ``build/window/window_table.txt``, which ``dac/window_table.txt`` copies with every measured figure.

The peak row at -40 C sets the low boundary of a corner's window, the lowest ratio at 27 C from which every higher code holds it. The edge row at 125 C sets the high boundary, the highest ratio at 27 C up to which every lower code holds it. Each boundary is interpolated linearly between the two codes that straddle the limit. When every code holds a row, the boundary is the end code, and when the end code misses it, the corner has no boundary on that side. The window is the high boundary less the low one, and it is negative when they cross. The trim step is the largest ratio change between neighbouring codes from the lowest to the highest code that straddles a boundary, because the step shrinks as the code grows. A corner without a boundary takes the largest step over every code. The drift is the largest change of the ratio at -40 C or at 125 C from that at 27 C over the same codes. A trim at 27 C can hit a window only if the window is wider than one step plus the drift. Over all corners the overlap runs from the greatest low boundary to the least high one, its centre is the proposed target, and the table gives the margin of the target to each corner's boundaries.

The table is from the jobs of ``make window`` and its table step on the schematic of commit ff37a55, which holds the kept driver, with eight jobs at a time. A first run on the driver of commit 2fb5ba9, whose sense was replaced after the review of the drivers, gave the same conclusion with boundaries within 0.002 of these. The codes that straddle each boundary are given in brackets.

.. list-table::
   :header-rows: 1

   * - corner
     - low boundary
     - high boundary
     - window
     - trim step
     - drift
     - wider than step plus drift
   * - tt
     - 0.3224 (8, 9)
     - 0.3123 (6, 7)
     - -0.0100
     - 0.0064
     - 0.0211
     - no
   * - ss_wcs
     - 0.3193 (4, 5)
     - 0.3200 (4, 5)
     - 0.0007
     - 0.0066
     - 0.0178
     - no
   * - ff_bcs
     - 0.3240 (13, 14)
     - 0.2851 (7, 8)
     - -0.0389
     - 0.0059
     - 0.0262
     - no
   * - ss_bcs
     - 0.3191 (13, 14)
     - 0.3197 (13, 14)
     - 0.0006
     - 0.0054
     - 0.0178
     - no
   * - ff_wcs
     - 0.3240 (4, 5)
     - none, 0.0521 %/ns at code 0
     - none
     - 0.0071 over every code
     - 0.0256
     - no
   * - sf
     - 0.3215 (7, 8)
     - 0.3182 (7, 8)
     - -0.0033
     - 0.0063
     - 0.0197
     - no
   * - fs
     - 0.3228 (9, 10)
     - 0.3027 (6, 7)
     - -0.0201
     - 0.0063
     - 0.0227
     - no

No corner has a window wider than one step plus the drift, and the corners do not overlap. The peak row at -40 C holds from ratios of 0.319 to 0.324 at 27 C. The edge row at 125 C holds up to 0.320 at the ss corners and up to 0.285 at ff_bcs, and at ff_wcs it misses at every code. The greatest low boundary, 0.3240 at ff_wcs, lies 0.039 above the least high boundary, 0.2851 at ff_bcs. Only ss_wcs and ss_bcs have a window at all, 0.0007 and 0.0006 wide, about a tenth of a trim step. The drift comes from the heat at every corner, where the ratio grows by 0.018 to 0.026 from 27 C. The trim target is kept at the nearest point, midway between the greatest low and the least high boundary, 0.305, and the peak and edge rows stay pending. A fifth trim bit cannot open an empty window, so it waits for the flat plateau and the fast tail, and ``signoff/pending`` holds it as unbuilt:case:trim_fifth_bit.

The ratio at 125 C comes from the jitter bench at tight tolerance and the ratio at 27 C from the pulse bench at default tolerance. Two probe runs of the pulse bench at 125 C, at tt with code 6 and at ff_wcs with code 0, gave ratios 0.0002 above those of the nominal jitter run, which is small against the drift.

Attempt 5, steering drivers
---------------------------

The fifth attempt keeps every size of attempt 4 and adds the steering drivers, and the trim search runs at the target of 0.305 that the trim window gives. It chose 6 at tt, 2 at ss_wcs, 11 at ff_bcs, 11 at ss_bcs, 2 at ff_wcs, 5 at sf and 6 at fs. The figures are from ``signoff run signoff/ssi_dac.toml`` on the schematic at commit 5a3cf9a, which ran the pulse, jitter, steering and noise benches at every condition in 19 min 53 s of wall time on the machine shared with the window sweep.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_bcs, -40 C
     - ff_wcs, 125 C
     - worst of 21
   * - edge_charge_per_ns
     - 0.05 %/ns
     - 0.0053
     - 0.0608
     - 0.0635 at ff_bcs, 125 C
   * - peak_current
     - 1.6
     - 1.66
     - 1.51
     - 1.71 at fs, -40 C
   * - plateau_noise
     - 6 pA/rtHz
     - 10.24
     - 9.54
     - 10.74 at ff_bcs and ff_wcs, -40 C
   * - supply_current
     - 50 uA
     - 37.6
     - 46.3
     - 46.4 at ff_bcs, 125 C
   * - plateau_current (project)
     - 9.5 to 10.5 uA
     - 9.53
     - 12.13
     - 12.13 at ff_bcs, 125 C
   * - steering_glitch (project)
     - 1.03
     - 1.019
     - 1.006
     - 1.020 at sf, -40 C
   * - clamp_charge (project)
     - at least 0.55 pC
     - 0.734
     - 1.507
     - 0.734 at ss_bcs, -40 C
   * - edge_residual (stretch)
     - 0.5 %
     - 0.72
     - 8.43
     - 8.92 at ff_bcs, 125 C
   * - steering_peak_early
     - 1.6
     - 1.66
     - not run
     - 1.68 at ss_wcs, -40 C
   * - steering_peak_late
     - 1.6
     - 1.66
     - not run
     - 1.68 at ss_wcs, -40 C

The drivers take the glitch off the peak. The worst peak ratio falls from 2.10 to 1.71, and the steering rows now lie within 0.1 % of the peak ratio with the crossing in place, so the crossing of DPB no longer matters. The glitch row and the clamp row hold at every condition, and the supply row too, with 3.6 uA to spare. The peak row still misses at every corner at -40 C and 27 C, and it holds at 125 C. The edge row misses at the two ff corners at 125 C, where no trim code holds it at ff_wcs. The trim window explains both. The plateau still droops through phase 2, its share of the pulse grows with temperature, and the VCM switch of the driver opens 2.8 ns to 5.5 ns into phase 2, so at one target the cold pulse is too short for the peak row while the hot pulse is too long for the edge row. The noise row misses at every condition by the flicker noise of M1, M3, M5 and M4, which the device areas of the next attempts must bring down.

Flat plateau
------------

The plateau of attempt 5 fell by about 20 % over 100 ns, because a1 followed the falling top plate through the gain of the cascode M3, 33 at tt and 27 C (gm 91 uS and gds 2.8 uS in the operating point of attempt 6, where M3 is unchanged). Both cures of the plan were first probed on copies of the schematic, with the pulse bench at tt and 27 C, ss_bcs and -40 C and ff_wcs and 125 C at the trim codes of attempt 5, and with the noise bench at tt and 27 C. These probes were run by hand and are not signed off.

Units at a lower gm/Id add no device on a1 (design review W3). With every mirror and cascode unit at 2 um by 8 um on the schematic of attempt 5, the noise fell from 10.15 to 4.10 pA/rtHz at tt and 27 C, and to 3.83 to 4.22 pA/rtHz at the three conditions. The static plateau ran from 9.84 to 10.59 uA. The droop fell only to 4.7 to 5.9 % on the measure of the plateau_droop row, and the fall became slow, with 15.7 to 36.3 % of the peak left at the phase-end edge. The sizing code of attempt 5 asked for C of about 17 MIM units with these units, where one trim unit is a step of 5.9 % against the 3 % of the plan. A second probe put the 2 um by 4 um and the 2 um by 8 um units into the booster design below. The noise fell to 8.58 and 6.21 pA/rtHz at tt and 27 C, but the loop through a1 did not settle within the plateau even with 40 compensation units. The design keeps the 2 um by 2 um units and holds a1 with a booster.

The booster holds a1 through the gate of M3. The first booster, one nmos MB of two units loaded by one pmos unit, had four faults, and each has its part in the design.

- Loaded from PBIAS, the booster lost most of the start of the plateau. The current was 5.8 uA at 10 ns and 9.0 uA at 20 ns into phase 2 at tt and 27 C, against a static plateau of 10.9 uA, because the charging switches kick PBIAS by 52 mV at each phase edge and PBIAS settles over some 60 ns. The booster loads have their own bias line, BOOST_BIAS.
- With MB and M5 on drains of their own, the plateau followed the difference between the drain of MB, which is the gate of M3 at 0.37 to 0.75 V over the three conditions, and the drain of M5 behind the steering switch, at 0.38 to 0.47 V. The static plateau ran from 8.12 to 10.65 uA. With the cascodes M6 and MBC on IREF it ran from 9.67 to 10.22 uA.
- Without compensation the loop through a1 rang with a period of about 25 ns and had not settled after 200 ns. A capacitor on BOOST makes that node the dominant pole. BOOST must rise over the plateau by about the swing of the top plate over the gain of M3, about 10 mV, and the capacitor takes that current from the booster, so a1 sits below its set point by that current over gm of MB. With 5 MIM units the current still rang by 3 % at ss_bcs and -40 C, where gm is highest. With 10 units it sank by 3 % and with 20 units by 6 % from 10 ns to 80 ns at tt and 27 C. Seven units (217 fF) are kept.
- With ten units in M6 the output current overshot by 3.5 % some 6 ns into phase 2 at tt and 27 C, from the charge of the drain node of the steering pair, and the glitch ratio was 1.035. M6 has five units and MBC one, so both still run at the same density.

The noise bench then showed the price of the booster. The loop holds a1 against the noise of M1, M3 and M4, whose contributions fall to about 0.02 pA/rtHz, and a1 follows whatever sets it instead, MB and its load current. MB carries 2 uA and M5 10 uA, so the noise of the load current, of BOOST_BIAS and of M2 reaches OUTP five times over. In weak inversion the relative flicker noise of a device is set by its gate area and not by its current, so every device of that chain needs about the area of M5 to add no more than M5. On attempt 6 the plateau noise at tt and 27 C was 23.3 pA/rtHz, from ML 12.2, MQ 12.1, MB 9.7, M8 9.7, M2 6.1 and M5 4.4. Attempt 7 builds MB and M8 as stacks of two units in series and four in parallel, and ML and MQ as stacks of four by four, which act as longer devices of four and sixteen times the area at the same current. Attempt 8 stacks M2, M1 and M7 two high as well, so that M8 copies M2 with the same structure.

A stack of MB larger than two by four would load a1 with more gate than M5 itself, and the fall would slow with it. MB and M5 together give at least 6.2 pA/rtHz when MB has the gate area of M5, so the booster cannot meet the noise row of 6 pA/rtHz without a booster current near the plateau current, which the supply row does not allow.

The supply split below is the static budget that ``make sizing`` prints, currents averaged over one period at their nominal values, before each attempt was run. The M5 of half P counts only in phase 1, when it runs into VCM, because its pulse leaves through OUTP, which the supply row does not count.

.. list-table::
   :header-rows: 1

   * - part
     - attempt 5
     - attempts 6 and 7
     - attempt 8
   * - Iref0
     - 10
     - 5
     - 5
   * - PBIAS branch (M7)
     - 2
     - 2
     - 2
   * - BOOST_BIAS branch (M8)
     - none
     - 2
     - 2
   * - booster loads, both halves
     - none
     - 4
     - 4
   * - charging sources, both halves
     - 10
     - 10
     - 11
   * - M5 of half P, phase 1
     - 5
     - 5
     - 5
   * - M5 of half N
     - 10
     - 10
     - 10
   * - total in uA
     - 37
     - 38
     - 39

The supply row also sees what the budget leaves out. The clamp current returns to VREF and counts a second time there. The drivers draw current while they switch. In phase 1 the booster comes back from near VDD, where the fall left BOOST, and a1 follows the recharging top plate about 90 mV above its set point for some 40 ns. M5 then carries up to 33 uA into VCM. On attempt 7 at tt and 27 C the pulse bench drew 25.8 uA from VDD, 16.1 uA from VCM and 2.3 uA into VREF, 44.2 uA in all against the 38 uA of the budget.

Attempt 6, booster
------------------

The sixth attempt adds the booster to each half of attempt 5 (commit 9d8bee9): MB of two units at 2 uA on the cascode MBC, loaded by one pmos unit ML from BOOST_BIAS, 7 MIM units on BOOST, M5 on the cascode M6 of ten units, and Iref0 of 5 uA with M2 and M4 of five units. Every other size stays.

The trim window of attempt 6, from ``make window`` on commit 9d8bee9, shows what the flat plateau buys. The peak row at -40 C now holds from ratios of 0.317 to 0.330 at 27 C, and the ss corners and sf have windows of 0.020 to 0.024. At ss_bcs the window is wider than one step plus the drift. The edge row at 125 C still holds at no code at ff_bcs (0.0501 %/ns at code 0) and ff_wcs (0.0631 %/ns at code 0), and at fs only up to 0.312.

.. list-table::
   :header-rows: 1

   * - corner
     - low boundary
     - high boundary
     - window
     - trim step
     - drift
     - wider than step plus drift
   * - tt
     - 0.3299
     - 0.3280
     - -0.0019
     - 0.0071
     - 0.0190
     - no
   * - ss_wcs
     - 0.3183
     - 0.3412
     - 0.0230
     - 0.0076
     - 0.0158
     - no
   * - ff_bcs
     - 0.3299
     - none
     - none
     - 0.0067
     - 0.0264
     - no
   * - ss_bcs
     - 0.3171
     - 0.3407
     - 0.0236
     - 0.0063
     - 0.0162
     - yes
   * - ff_wcs
     - 0.3303
     - none
     - none
     - 0.0080
     - 0.0247
     - no
   * - sf
     - 0.3181
     - 0.3377
     - 0.0196
     - 0.0073
     - 0.0174
     - no
   * - fs
     - 0.3302
     - 0.3120
     - -0.0182
     - 0.0071
     - 0.0217
     - no

The target is midway between the greatest low boundary, 0.3303 at ff_wcs, and the least high one, 0.3120 at fs, 0.321. The trim search chose 4 at tt, 0 at ss_wcs, 9 at ff_bcs, 9 at ss_bcs, 1 at ff_wcs, 3 at sf and 5 at fs. The figures are from ``signoff run signoff/ssi_dac.toml`` on the schematic at commit f844de7, which took 23 min 31 s of wall time beside two window sweeps.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_bcs, -40 C
     - ff_wcs, 125 C
     - worst of 21
   * - edge_charge_per_ns
     - 0.05 %/ns
     - 0.0056
     - 0.0675
     - 0.0680 at ff_bcs, 125 C
   * - peak_current
     - 1.6
     - 1.57
     - 1.44
     - 1.65 at tt, -40 C
   * - plateau_noise
     - 6 pA/rtHz
     - 23.11
     - 22.25
     - 23.74 at fs, -40 C
   * - supply_current
     - 50 uA
     - 40.9
     - 47.7
     - 47.7 at ff_wcs, 125 C
   * - plateau_current (project)
     - 9.5 to 10.5 uA
     - 9.49
     - 9.91
     - 9.48 at ss_wcs, -40 C to 9.92 at ff_bcs, 125 C
   * - plateau_droop (project)
     - 2 %
     - 1.56
     - 2.24
     - 3.00 at ss_wcs, -40 C
   * - steering_glitch (project)
     - 1.03
     - 0.991
     - 1.006
     - 1.051 at tt, -40 C
   * - clamp_charge (project)
     - at least 0.55 pC
     - 0.469
     - 1.373
     - 0.469 at ss_bcs, -40 C
   * - edge_residual (stretch)
     - 0.5 %
     - 0.76
     - 9.67
     - 9.73 at ff_bcs, 125 C
   * - steering_peak_early
     - 1.6
     - 1.57
     - not run
     - 1.60 at ss_wcs, -40 C
   * - steering_peak_late
     - 1.6
     - 1.57
     - not run
     - 1.61 at ss_wcs, -40 C

The booster flattens the plateau. The peak ratio falls from 1.71 to 1.65 at the worst condition and holds at 15 of 21. The plateau current runs from 9.48 to 9.92 uA, against 9.53 to 12.13 uA, and misses by 0.02 uA at both ss corners at -40 C. The droop row holds at 13 of 21 conditions. It misses at six corners at 125 C (2.10 to 2.74 %), where gm of MB is lowest and the current into the compensation capacitor sets a1 furthest below its set point, and at ss_wcs and -40 C (3.00 %) and ss_bcs and 27 C (2.38 %). The glitch row misses at seven conditions, worst 1.051 at tt and -40 C, because ten units of M6 add charge to the drain node of the steering pair. The clamp row misses at both ss corners at -40 C (0.469 pC at ss_bcs), because the charging source of 10 uA leaves little over what the longer pulse of the higher target takes. The noise rises from 10.74 to 23.74 pA/rtHz, as the section on the flat plateau explains, and the edge row still misses at ff_bcs, ff_wcs and fs at 125 C.

Attempt 7, stacked booster chain
--------------------------------

The seventh attempt builds the devices of the booster chain as stacks of units in series, which act as longer devices with more gate area at the same current. MB and M8 are two units high and four wide, W/L of two units at 2 uA, and ML and MQ four high and four wide, W/L of one pmos unit at 2 uA. M6 has five units and MBC one, so that both run at 2 uA a unit. Every other size stays as in attempt 6 (commit 51cb574). On the noise bench at tt and 27 C, a probe of this schematic gave 12.35 pA/rtHz, from M2 6.1, MB 5.5, M8 5.5, M5 4.3, ML 4.3 and MQ 4.3.

The trim window of attempt 7, from ``make window`` on commit 51cb574, is much like that of attempt 6. The peak row at -40 C holds from 0.318 to 0.330, the edge row at 125 C holds at no code at ff_bcs (0.0510 %/ns at code 0) and ff_wcs (0.0670 %/ns at code 0), and at fs only up to 0.306.

.. list-table::
   :header-rows: 1

   * - corner
     - low boundary
     - high boundary
     - window
     - trim step
     - drift
     - wider than step plus drift
   * - tt
     - 0.3300
     - 0.3228
     - -0.0072
     - 0.0071
     - 0.0196
     - no
   * - ss_wcs
     - 0.3195
     - 0.3371
     - 0.0176
     - 0.0074
     - 0.0147
     - no
   * - ff_bcs
     - 0.3278
     - none
     - none
     - 0.0066
     - 0.0287
     - no
   * - ss_bcs
     - 0.3178
     - 0.3372
     - 0.0194
     - 0.0061
     - 0.0152
     - no
   * - ff_wcs
     - 0.3278
     - none
     - none
     - 0.0079
     - 0.0256
     - no
   * - sf
     - 0.3299
     - 0.3330
     - 0.0031
     - 0.0072
     - 0.0177
     - no
   * - fs
     - 0.3284
     - 0.3062
     - -0.0222
     - 0.0071
     - 0.0223
     - no

Midway between the greatest low boundary, 0.3300 at tt, and the least high one, 0.3062 at fs, lies 0.318, below the ratio of code 0 at ss_wcs (0.3195), where the trim search stops. The target is therefore 0.320, the nearest that every corner reaches. The trim search chose 4 at tt, 0 at ss_wcs, 8 at ff_bcs, 8 at ss_bcs, 0 at ff_wcs, 3 at sf and 4 at fs. The figures are from ``signoff run signoff/ssi_dac.toml`` on the schematic at commit 6f98be2, 17 min 14 s of wall time beside the window sweep of attempt 8.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_bcs, -40 C
     - ff_wcs, 125 C
     - worst of 21
   * - edge_charge_per_ns
     - 0.05 %/ns
     - 0.0051
     - 0.0670
     - 0.0684 at ff_bcs, 125 C
   * - peak_current
     - 1.6
     - 1.59
     - 1.48
     - 1.66 at fs, -40 C
   * - plateau_noise
     - 6 pA/rtHz
     - 12.53
     - 11.54
     - 12.69 at tt, -40 C
   * - supply_current
     - 50 uA
     - 41.1
     - 47.4
     - 47.4 at ff_wcs, 125 C
   * - plateau_current (project)
     - 9.5 to 10.5 uA
     - 9.53
     - 9.66
     - 9.49 at ss_wcs, -40 C to 9.73 at ff_bcs, 125 C
   * - plateau_droop (project)
     - 2 %
     - 1.29
     - 0.96
     - 2.38 at ff_bcs, 125 C
   * - steering_glitch (project)
     - 1.03
     - 1.007
     - 1.029
     - 1.050 at tt, -40 C
   * - clamp_charge (project)
     - at least 0.55 pC
     - 0.541
     - 1.373
     - 0.541 at ss_bcs, -40 C
   * - edge_residual (stretch)
     - 0.5 %
     - 0.67
     - 9.30
     - 9.81 at ff_bcs, 125 C
   * - steering_peak_early
     - 1.6
     - 1.59
     - not run
     - 1.59 at ss_bcs, -40 C
   * - steering_peak_late
     - 1.6
     - 1.59
     - not run
     - 1.59 at ss_bcs, -40 C

The stacks halve the noise of attempt 6, to 11.54 to 12.69 pA/rtHz, still above the 10.74 of attempt 5. The droop row now holds at 20 of 21 conditions and misses at ff_bcs and 125 C (2.38 %). The peak ratio misses at seven conditions, worst 1.66 at fs and -40 C, because the target sits lower than the peak row wants at -40 C. The glitch row misses at ten conditions, worst 1.050 at tt and -40 C, so the smaller M6 does not cure it. In the probe waveforms of attempt 6 at tt and 27 C the current rose to 10.21 uA 6.5 ns into phase 2, after the VCM switch opened, and sank to 9.88 uA by 10 ns. The clamp row misses by 0.01 pC at both ss corners at -40 C, and the plateau current by 0.01 uA at ss_wcs and -40 C.

Attempt 8, stacked reference and BOOST clamp
--------------------------------------------

The eighth attempt builds M2, M1 and M7 as stacks of two units in series as well, so that M8 copies M2 with the structure of its own stack. M2 and M1 are two high and ten wide (W/L of five units, 5 uA each) and M7 two high and four wide (2 uA). The charging source is eleven pmos units mirrored from two, 11 uA, so that the clamp keeps a designed margin now that M7 no longer runs a tenth above its share through its drain voltage. A stack of two pmos units from BOOST to VSS, with its gates on MIRROR, clamps BOOST about a pmos threshold above MIRROR, so that BOOST no longer runs up towards VDD while the top plate falls (design review B3). The commit is 1d5154e. Probe runs of the pulse bench on this schematic at ff_bcs and 125 C with code 9 drew 49.1 uA from the supplies, against 49.8 uA without the clamp, and on the noise bench at tt and 27 C the plateau noise was 11.63 pA/rtHz without the clamp.

The trim window of attempt 8 is from ``make window`` on commit 1d5154e. The charging source of 11 uA raises the charging level and lengthens the pulse at every code, and at ss_wcs every code now holds the peak row at -40 C, from the ratio of code 0, 0.3302. The window at ss_bcs is 0.028 wide, wider than one step plus the drift. The edge row at 125 C holds at no code at ff_bcs (0.0518 %/ns at code 0) and ff_wcs (0.0723 %/ns at code 0), and at fs only up to 0.300.

.. list-table::
   :header-rows: 1

   * - corner
     - low boundary
     - high boundary
     - window
     - trim step
     - drift
     - wider than step plus drift
   * - tt
     - 0.3275
     - 0.3185
     - -0.0089
     - 0.0076
     - 0.0231
     - no
   * - ss_wcs
     - 0.3302
     - 0.3368
     - 0.0066
     - 0.0084
     - 0.0178
     - no
   * - ff_bcs
     - 0.3255
     - none
     - none
     - 0.0067
     - 0.0307
     - no
   * - ss_bcs
     - 0.3090
     - 0.3370
     - 0.0279
     - 0.0070
     - 0.0184
     - yes
   * - ff_wcs
     - 0.3260
     - none
     - none
     - 0.0082
     - 0.0291
     - no
   * - sf
     - 0.3245
     - 0.3302
     - 0.0057
     - 0.0077
     - 0.0210
     - no
   * - fs
     - 0.3265
     - 0.2998
     - -0.0267
     - 0.0075
     - 0.0261
     - no

Midway between the greatest low boundary, 0.3302 at ss_wcs, and the least high one, 0.2998 at fs, lies 0.315, below the ratio of code 0 at ss_wcs, where the trim search stops. The target is therefore 0.331, the nearest that every corner reaches. The sizing code asked for C of 35 MIM units on this schematic, which would bring the ratios of code 0 down, and that change waits for the next attempt. The trim search chose 5 at tt, 0 at ss_wcs, 10 at ff_bcs, 8 at ss_bcs, 2 at ff_wcs, 4 at sf and 5 at fs.
The figures are from ``signoff run signoff/ssi_dac.toml`` on the schematic at commit 6ebea93, which holds the schematic of commit 1d5154e with its trim table, in 10 min 36 s of wall time.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_bcs, -40 C
     - ff_wcs, 125 C
     - worst of 21
   * - edge_charge_per_ns
     - 0.05 %/ns
     - 0.0056
     - 0.0844
     - 0.0844 at ff_wcs, 125 C
   * - peak_current
     - 1.6
     - 1.50
     - 1.37
     - 1.59 at fs, -40 C
   * - plateau_noise
     - 6 pA/rtHz
     - 11.91
     - 10.75
     - 12.01 at tt, -40 C
   * - supply_current
     - 50 uA
     - 43.9
     - 49.1
     - 49.1 at ff_wcs, 125 C
   * - plateau_current (project)
     - 9.5 to 10.5 uA
     - 10.13
     - 9.84
     - 9.75 at sf, 125 C to 10.18 at tt, -40 C
   * - plateau_droop (project)
     - 2 %
     - 1.06
     - 1.57
     - 1.98 at sf, 125 C
   * - steering_glitch (project)
     - 1.03
     - 1.006
     - 1.019
     - 1.050 at tt, -40 C
   * - clamp_charge (project)
     - at least 0.55 pC
     - 0.982
     - 1.772
     - 0.982 at ss_bcs, -40 C
   * - edge_residual (stretch)
     - 0.5 %
     - 0.80
     - 12.75
     - 12.75 at ff_wcs, 125 C
   * - steering_peak_early
     - 1.6
     - 1.50
     - not run
     - 1.50 at ss_bcs, -40 C
   * - steering_peak_late
     - 1.6
     - 1.50
     - not run
     - 1.50 at ss_bcs, -40 C

Attempt 8 meets the peak row at every condition for the first time, worst 1.59 at fs and -40 C, and with it both steering rows (1.50). The plateau current runs from 9.75 to 10.18 uA and the droop stays at or below 1.98 %, so both rows of the flat plateau hold at all 21 conditions. The supply row holds with 0.9 uA to spare at ff_wcs and 125 C, and the clamp charge is at least 0.982 pC. The higher target costs the edge row, which now misses at five corners at 125 C, worst 0.0844 %/ns at ff_wcs, because the final fall is as slow as before the booster. The glitch row misses at eight conditions, worst 1.050 at tt and -40 C, where the current peaks at 10.77 uA 5 ns into phase 2, about 1 ns after the VCM switch opens, against 10.26 uA at 10 ns. The noise row misses at every condition, 10.75 to 12.01 pA/rtHz.

Design kept after attempt 8
----------------------------

Attempt 8 was the kept design until the design model of the section Design model. It meets the peak, supply, plateau current, droop, clamp and both steering rows at every condition. Its plateau is set by MB and its load current, which M8 copies from M2 through BOOST_BIAS, and no longer by the match of M3 with M4. What it leaves open is the edge row at 125 C, the glitch row at eight conditions at -40 C and 27 C, and the noise row. The first follows from the slow final fall, which the booster does not speed up, and the next issue takes it up with the tail. For the noise, the three attempts show the price of the booster. The plateau follows whatever sets a1, so every device that sets it needs about the gate area of M5, and MB carries a fifth of the plateau current, so its chain reaches OUTP five times over. With MB no larger than M5, MB and M5 alone give 6.2 pA/rtHz. Units at a lower gm/Id met the noise row in a probe, but their slow fall leaves no room for C. The noise row therefore stays pending with the best figure of attempt 5, 10.74 pA/rtHz at worst, and that of the kept design, 12.01 pA/rtHz.

Halves and bias benches
-----------------------

The halves bench gives the difference of the pulse charges of the two halves in one mismatch sample. ``signoff run signoff/ssi_dac.toml`` on the files of commit 62c23cc ran its 30 fixed-seed samples at the nine conditions of the halves row, on the schematic of attempt 8. The row misses at every condition. The mean difference stays within 0.8 %, so the figure is set by the spread, which grows as the devices move towards weak inversion in the cold.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - mean of dq_pct
     - sigma of dq_pct
     - abs(mean) + 3 sigma
     - least clamp charge
   * - tt
     - -40 C
     - -0.42 %
     - 3.89 %
     - 12.08 %
     - 1.058 pC
   * - tt
     - 27 C
     - -0.32 %
     - 3.13 %
     - 9.70 %
     - 1.209 pC
   * - tt
     - 125 C
     - -0.21 %
     - 2.34 %
     - 7.24 %
     - 1.457 pC
   * - ss_bcs
     - -40 C
     - -0.80 %
     - 4.79 %
     - 15.17 %
     - 0.828 pC
   * - ss_bcs
     - 27 C
     - -0.57 %
     - 3.82 %
     - 12.03 %
     - 0.998 pC
   * - ss_bcs
     - 125 C
     - -0.36 %
     - 2.81 %
     - 8.78 %
     - 1.238 pC
   * - ff_wcs
     - -40 C
     - -0.25 %
     - 3.50 %
     - 10.77 %
     - 1.255 pC
   * - ff_wcs
     - 27 C
     - -0.20 %
     - 2.85 %
     - 8.75 %
     - 1.403 pC
   * - ff_wcs
     - 125 C
     - -0.12 %
     - 2.07 %
     - 6.32 %
     - 1.675 pC

The clamp_charge_mismatch row holds at every sample, with 0.828 pC at worst (ss_bcs, -40 C, sample 17) against 0.55 pC, so the charging source refills C with margin in every sample. Without mismatch the same bench gives 0.982 pC at that condition.

In the first run of the bench, sample 6 at ss_bcs and -40 C found no operating point at the start of the transient. PHI1 and PHI2 are both low there, so the top plates float. The halves deck therefore sets rshunt to 1e12, which places 1 Tohm from every node to ground. At tt and 27 C without mismatch the deck gives the same charges to the fourth digit with and without it (1.348 pC for each half), and the sample then runs. Attempt 10 drops the shunt again, because with the pull-down it left sample 23 at tt and -40 C without an operating point (section Attempts 9 to 11, pull-down of a1).

The bias bench moves Iref0 by 1 % either way. In the same run the charge_to_peak figure ran from 0.062 (ff_bcs, -40 C) to 0.210 (ff_wcs, 125 C), so the stretch row holds at every condition on the schematic. The charge rises with Iref0 everywhere, by 0.058 to 0.181 of the relative change of Iref0, and the peak by 0.79 to 1.03 of it. The charge moves most at 125 C, where the turn-off swing of a1, and with it Tlin, is largest. The bias argument of the SSI paper (section III.B) predicts a charge sensitivity of half of Tlin over Tsat plus half of Tlin, 0.0845 with the times of the sizing model at tt and 27 C, and the bench gives 0.0874 for the ratio of the two sensitivities there (``crosscheck-bias``).

Characterisation of the halves row
----------------------------------

``make monte-carlo`` runs the halves bench with 200 fixed-seed samples at every corner and at -40, 27 and 125 C, 4,200 runs outside CI. The run started on the files of commit f70c69e and took 59 min 54 s of wall time and 5 h 29 min of processor time on six cores. The commits made while it ran changed neither the DAC nor the halves deck, and its measurement code only in how it refuses a value that is not a finite number. One sample, number 84 at ss_bcs and 27 C, stopped on a time step too small for the node IREF at the phase-end edge. The halves deck now runs at an abstol of 0.1 pA in place of 1 pA, and the same command with ``--corner ss_bcs`` alone then ran all 600 samples of that corner in 8 min 32 s. Its figures stand in the table, and at the other corners those of the first run. At tt and 27 C without mismatch the tighter abstol leaves the charges of both halves at 1.348 pC, and the 30 samples of the halves row at ss_bcs give the same sigmas to the third digit.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - mean of dq_pct
     - sigma of dq_pct
     - abs(mean) + 3 sigma
     - least clamp charge
   * - tt
     - -40 C
     - 0.29 %
     - 4.00 %
     - 12.29 %
     - 0.969 pC
   * - tt
     - 27 C
     - 0.23 %
     - 3.24 %
     - 9.93 %
     - 1.132 pC
   * - tt
     - 125 C
     - 0.15 %
     - 2.44 %
     - 7.48 %
     - 1.394 pC
   * - ss_wcs
     - -40 C
     - 0.24 %
     - 5.14 %
     - 15.66 %
     - 0.760 pC
   * - ss_wcs
     - 27 C
     - 0.21 %
     - 4.07 %
     - 12.42 %
     - 0.936 pC
   * - ss_wcs
     - 125 C
     - 0.16 %
     - 3.00 %
     - 9.16 %
     - 1.183 pC
   * - ff_bcs
     - -40 C
     - 0.29 %
     - 3.58 %
     - 11.04 %
     - 1.155 pC
   * - ff_bcs
     - 27 C
     - 0.23 %
     - 2.93 %
     - 9.03 %
     - 1.321 pC
   * - ff_bcs
     - 125 C
     - 0.15 %
     - 2.13 %
     - 6.55 %
     - 1.620 pC
   * - ss_bcs
     - -40 C
     - 0.25 %
     - 5.11 %
     - 15.58 %
     - 0.755 pC
   * - ss_bcs
     - 27 C
     - 0.22 %
     - 4.05 %
     - 12.37 %
     - 0.933 pC
   * - ss_bcs
     - 125 C
     - 0.17 %
     - 2.98 %
     - 9.12 %
     - 1.183 pC
   * - ff_wcs
     - -40 C
     - 0.28 %
     - 3.59 %
     - 11.06 %
     - 1.158 pC
   * - ff_wcs
     - 27 C
     - 0.22 %
     - 2.94 %
     - 9.04 %
     - 1.320 pC
   * - ff_wcs
     - 125 C
     - 0.14 %
     - 2.14 %
     - 6.55 %
     - 1.607 pC
   * - sf
     - -40 C
     - 0.27 %
     - 4.55 %
     - 13.90 %
     - 0.975 pC
   * - sf
     - 27 C
     - 0.23 %
     - 3.62 %
     - 11.08 %
     - 1.143 pC
   * - sf
     - 125 C
     - 0.16 %
     - 2.71 %
     - 8.30 %
     - 1.399 pC
   * - fs
     - -40 C
     - 0.29 %
     - 3.71 %
     - 11.42 %
     - 0.954 pC
   * - fs
     - 27 C
     - 0.23 %
     - 3.03 %
     - 9.32 %
     - 1.118 pC
   * - fs
     - 125 C
     - 0.15 %
     - 2.27 %
     - 6.96 %
     - 1.399 pC

The mean difference lies within 0.3 % at every condition, so the spread sets the figure, and the row misses at every condition by a factor of 2.2 to 5.2. The spread is largest at the slow corners and -40 C, 5.14 % at ss_wcs and 5.11 % at ss_bcs, and smallest at the fast corners and 125 C. The capacitor and resistor corners hardly move it. The sensitivity table gives 3.84 % at tt and -40 C against 4.00 % from these 200 samples. The clamp charge stays above its limit of 0.55 pC in every one of the 4,200 samples, with 0.755 pC at worst (ss_bcs, -40 C).

Threshold sensitivities
-----------------------

``make sensitivity`` runs ``sim/sensitivity.sp`` through ``sim/sensitivity.tcl`` on the kept design at tt and -40 C, with the trim code of tt (5) and both halves pulsing as in the halves bench. It shifts the delvto of one transistor instance at a time by 1 mV, or the scale of one MIM instance by 1 %, and takes the change of the pulse charge of OUTP and of OUTN. Each unit of a stack is an instance of its own with its own row, because the kit's mismatch model draws a shift for every instance. The deck covers all 62 transistors and 6 MIM instances of half P and the 13 shared transistors, so no device of the half is left out. After each alter it reads the step back from the instance, and the script fails unless the step arrived. A positive delvto weakens a device of either kind. The transients run at reltol 1e-5 and chgtol 1e-18 with the 1 ns step limit of the jitter deck. A hand run with both step limits gave -2.2131 % per mV for M5 with the 1 ns limit and with the 100 ps limit. On the work tree after commit fc12a5a, ``make sensitivity`` took 22 min 22 s on one core and wrote the table below into ``dac/sensitivity_table.txt``.

The rows of half P that move the charge by more than 0.05 % per mV and the other devices that set the charge are these. The sigma is that of the instance in the kit's mismatch model, and the last column is the change of the charge for one sigma. For the MIM rows the change is per % of the capacitance and the sigma is in %.

.. list-table::
   :header-rows: 1

   * - device
     - instance
     - W/L (um), m
     - change per mV
     - sigma
     - change per sigma
   * - M1, upper unit
     - XM1
     - 2/2, 10
     - +1.626 %
     - 0.617 mV
     - +1.003 %
   * - M1, lower unit
     - XM1S
     - 2/2, 10
     - +1.317 %
     - 0.617 mV
     - +0.812 %
   * - M3
     - XM3
     - 2/2, 5
     - -0.007 %
     - 0.872 mV
     - -0.006 %
   * - M5
     - XM5
     - 2/2, 10
     - -2.213 %
     - 0.617 mV
     - -1.365 %
   * - M6
     - XM6
     - 2/2, 5
     - -0.058 %
     - 0.872 mV
     - -0.051 %
   * - MB, upper unit
     - XMB
     - 2/2, 4
     - +1.110 %
     - 0.975 mV
     - +1.082 %
   * - MB, lower unit
     - XMBS
     - 2/2, 4
     - +0.881 %
     - 0.975 mV
     - +0.859 %
   * - MBC
     - XMBC
     - 2/2, 1
     - +0.029 %
     - 1.950 mV
     - +0.057 %
   * - ML, top unit
     - XML
     - 2/2, 4
     - -0.403 %
     - 0.550 mV
     - -0.221 %
   * - ML, second unit
     - XMLS2
     - 2/2, 4
     - -0.223 %
     - 0.550 mV
     - -0.122 %
   * - ML, third unit
     - XMLS1
     - 2/2, 4
     - -0.171 %
     - 0.550 mV
     - -0.094 %
   * - ML, unit at VDD
     - XMLS0
     - 2/2, 4
     - -0.143 %
     - 0.550 mV
     - -0.079 %
   * - clamp of BOOST, upper unit
     - XBC
     - 2/2, 1
     - +0.003 %
     - 1.100 mV
     - +0.003 %
   * - clamp of BOOST, lower unit
     - XBCS
     - 2/2, 1
     - +0.001 %
     - 1.100 mV
     - +0.001 %
   * - clamp replica
     - XMR
     - 2/2, 5
     - +0.195 %
     - 0.872 mV
     - +0.170 %
   * - clamp switch
     - XSR
     - 0.3/0.13, 1
     - +0.067 %
     - 19.75 mV
     - +1.314 %
   * - charging source
     - XMC
     - 2/2, 11
     - -0.553 %
     - 0.332 mV
     - -0.183 %
   * - S1
     - XS1
     - 0.3/0.13, 1
     - -0.003 %
     - 11.14 mV
     - -0.031 %
   * - output switch
     - XSO
     - 0.3/0.13, 1
     - -0.006 %
     - 19.75 mV
     - -0.120 %
   * - VCM switch
     - XSC
     - 0.3/0.13, 1
     - +0.005 %
     - 19.75 mV
     - +0.098 %
   * - C, 37 units
     - XC
     - 4.5/4.5, 37
     - +0.838 % per %
     - 0.222 %
     - +0.186 %
   * - trim group of 4 units
     - XT2
     - 4.5/4.5, 4
     - +0.091 % per %
     - 0.222 %
     - +0.020 %
   * - trim group of 1 unit
     - XT0
     - 4.5/4.5, 1
     - +0.023 % per %
     - 0.222 %
     - +0.005 %

The other 42 transistors of half P are the 30 of the steering driver, the eight dummies of S1, of the clamp switch and of the steering pair, and the four trim switches. None of them moves the charge by more than 0.0015 % per mV (XNSO of the driver), and the 30 of the driver give 0.023 % per sigma together. The floating trim groups XT1 and XT3 and the compensation capacitor XCB give at most 0.003 % per sigma. Half P's own devices move the charge of OUTN by at most 0.043 % per mV (XM1).

The 13 shared transistors move both charges alike, to the five decimals of the table, so they drop out of the difference to first order. The upper unit of M2 moves both charges by +0.0588 % per mV and its lower unit both by +0.0493 %. M8 moves both by -1.136 % per mV, the most of any shared device, and sets the common charge rather than the match.

The sigma of a row follows the kit's mismatch model, 3.9 mV um / sqrt(W L m) for sg13_lv_nmos and 2.2 mV um / sqrt(W L m) for sg13_lv_pmos, with W and L in um and m the multiplier of the instance. The kit draws the scale of each cap_cmim instance with 1 % um / sqrt(W L) of its unit whatever its m, so C of 37 units varies by 0.222 % as a whole. The sigma per half is the root sum of squares of the change per sigma over the rows of half P, and the difference between the halves has sqrt(2) times that sigma. ``sim/sensitivity.tcl`` writes the rows and both sigmas into ``dac/sensitivity_table.txt``, and ``lofts::read_sensitivity_table`` fails on a table whose stated sigmas differ from those of its rows.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - sigma of the charge per half from the transistors
     - 2.709 %
   * - sigma of the charge per half from the MIM instances
     - 0.187 %
   * - sigma of the charge per half
     - 2.715 %
   * - sigma of dq_pct from the table
     - 3.840 %
   * - sample sigma of dq_pct, samples 1 to 10
     - 2.030 %

M5, the clamp switch XSR and the two units each of MB and M1 give most of the sigma. XSR moves the charge by only 0.067 % per mV, but its gate of 0.3 um by 0.13 um leaves it a sigma of 19.75 mV.

The kit also draws a current factor (factuo) for each transistor instance, with 0.5 % um / sqrt(W L m) for sg13_lv_nmos and 0.33 % um / sqrt(W L m) for sg13_lv_pmos, and its W and L with 4 nm and 2 nm whatever its m. A hand run of the same deck on the same work tree, with factuo raised by 1 % in place of the delvto step on each of the 62 transistors of half P, gave 0.344 % per half from factuo, 0.315 % of it from XSR. Taken through the same sensitivities as changes of the current factor, the draws of W and L add about 0.434 % per half. Together they would raise the sigma per half from 2.715 % to 2.771 %, and the table leaves them out.

The case halves-sigma of the test suite runs ``signoff sim signoff/ssi_dac.toml halves --schematic --corner tt --at temp=-40 --samples 10`` and compares the sample sigma of dq_pct with the sigma of dq_pct from the table. With ten samples, (n - 1) s^2 / sigma^2 follows chi-square with 9 degrees of freedom, so the sample sigma s lies within a factor of 1.8 of the sigma of a right table either way with a chance of 97 %, and a table that is off by 2 either way falls outside. On the work tree after commit 62c23cc, whose design files are those of the table's run, the ten samples gave 2.030 %, 0.53 times the table's figure and below 1/1.8, and the case is a listed miss. The same command with 30 samples gave 3.887 %, 1.01 times the table's figure, and samples 11 to 30 alone gave 4.539 %, so the first ten seeds draw a low spread. The case took 19.5 s on three cores.

On attempt 1, before the booster and the stacks, the same method on the OUTP charge gave +4.17 % per mV for M1, -1.71 % for M3 and -2.16 % for M5. M3 no longer counts, because the booster holds a1 through its gate.

On the kept design, attempt 11, the deck also shifts the eighteen transistors and the MIM unit of the pull-down. ``make sensitivity`` at commit 1a1baa9 took 48 min 54 s on one core of the loaded machine at tt and -40 C with code 6, and gave a sigma of 2.350 % for one half and 3.323 % for the difference, 9.97 % on the halves row against its 3 %. For one sigma, M5 moves the charge of its half by 1.339 %, the two units of MB by 1.143 and 0.910 %, the two units of M1 by 0.891 and 0.728 %, the top unit of ML by 0.233 %, the two units of the sense device MS by 0.205 and 0.158 %, the clamp replica by 0.197 % and the fixed units of C by 0.183 %. The clamp switch of 2 um now takes 0.048 %, against 1.31 % at 0.3 um. The design model gave 2.304 % for one half at the same condition (crosscheck-model-halves).

Transient noise
---------------

The noise bench sees only the plateau of half P. A noise current in M1 also changes the charge that C has lost when M3 leaves saturation, and with it the end of the pulse (the SSI paper, section III.B, and design review R11). ``tests/trnoise.test`` measures both in transients at tt and 27 C on the schematic, with the kit header and trim code of the trim search, and compares them with .noise.

Each of the 21 units whose noise the noise bench reports gets a current source from its drain to its source, in decks of their own. The noise deck prints the operating point of every unit, and the drain noise density of a unit at 10 kHz is its flicker density sfl over f to the power ef plus its thermal density sid. A source holds Gaussian values of deviation σ for a time T each, which is white with the one-sided density 2Tσ² well below 1/T, and σ is set so that this is the density of its unit at 10 kHz. The sources reach the nets inside the DAC by their hierarchical names, like the top-plate sources of the noise bench, and the plateau deck fails when the voltage across a source differs from the drain voltage of its unit by more than 1 mV. The sources are trrandom sources with seed 1. ngspice 45 fills the pool of its white trnoise values from the process id before it reads the seed, so those values change from run to run, while the Gaussian values of trrandom repeat for a given seed. The test keeps a case for each behaviour, and one in which a source into 1 ohm gives the density 2Tσ² within 30 %.

White sources stand for the device noise at 10 kHz only while the transfer to OUTP stays flat. A hand run of the noise deck on the work tree after commit fc12a5a, with .noise from 1 kHz to 100 MHz, which took each unit's output noise over its drain density as its power gain, put the output density of the white sources within 0.14 % of its value at 10 kHz up to 100 kHz, 1.4 % lower at 316 kHz and 11 % lower at 1 MHz.

The plateau deck ``sim/plateau_noise.sp`` has the set-up of the noise bench and runs 512 values of 2 us. The measurement code samples the OUTP current in the middle of each value and averages its one-sided periodogram, a plain DFT in ``tcl/lofts/spectrum.tcl``, over the 97 bins from 5.86 to 99.6 kHz. The mean of 97 bins spreads by 10 %, so the limit of trnoise-plateau lies three spreads from 1 and a factor of 2 far outside.

The charge deck ``sim/charge_noise.sp`` has the steps of the charge deck of the trim search, gear at reltol 1e-4 with a 1 ns step limit, and holds each noise value for 10 ns. It runs 42 periods, and the charge of each of the last 40 is taken over the window of the benches. Two devices keep no source. M2 moves the gates of M1 and M8 together, so that the same noise shortens the pulse and raises its plateau, which a sum in power cannot describe. The steering switch would pass its source into OUTP while it is off, where its channel has no noise. A hand run of 40 pulses on the same work tree, with values held 5 ns, gave a spread of 8.08 fC with the source of the switch and 2.59 fC without it.

The variance of the 40 charges is compared with the sum of two terms. The spectrum term is half the .noise density at OUTP of the 18 units with sources, times W, the integral of the square of the noiseless pulse over the static current of the noise bench. A charge q that M1 takes from C by a time t moves every later part of the pulse q / Iref1 earlier, so it changes the pulse charge by minus the integral of the noiseless current times the noise current of M1, over Iref1. For white noise the duration term is therefore half the density of the current out of the M1 stack, times W, times the square of the static current over Iref1. The stack density follows from the densities, gm, gmb and gds of its two units, as in the hand figure of the booster load, and Iref1 is the current of M1 in the noise bench. W takes the place of Tsat in the paper. For the duration term the exact weight is the current that is still to fall, the plateau current from the opening of S1 until the fall. W counts the time from the opening of S1 to 20 ns into phase 2 as 15.8 ns, where that weight gives 19.4 ns, so the duration term comes out 3 % short. The spectrum term takes the transfer as flat, though the pulse has part of its weight above 1 MHz, and the sources of M5 and M6 keep their size after the fall, where the devices carry almost no current. The variance of 40 values spreads by 23 %, so the limit of trnoise-charge lies two spreads from 1 and a factor of 2 three.

The duration deck ``sim/duration_noise.sp`` runs the same steps with the sources of the two units of M1 alone over 10 periods and writes their currents. For each of the last 8 pulses the measurement code adds the two currents with the share of each unit at the drain of the stack and predicts the change of the charge by the same integral. trnoise-duration fits the measured changes against the predicted ones, both taken from their means, and its limits on the slope are a factor of 1.56 either way in the power of the duration term.

The run of ``tests/trnoise.test`` on the work tree after commit 62c23cc gave the figures below.

.. list-table::
   :header-rows: 1

   * - case
     - transient
     - prediction
     - limit
   * - trnoise-plateau
     - 11.02 pA/rtHz
     - 11.61 pA/rtHz from .noise, a ratio of 0.901 in power
     - ratio 0.7 to 1.3
   * - trnoise-charge
     - 3.18 fC over 40 pulses
     - 2.78 fC, from a spectrum term of 2.63 fC and a duration term of 0.90 fC, a ratio of 1.32 in power
     - ratio 1/1.6 to 1.6
   * - trnoise-duration
     - 0.80 fC over 8 pulses
     - 0.82 fC from the recorded noise of M1, a slope of 0.963 at a correlation of 0.987
     - slope 0.8 to 1.25

The terms used a static current of 10.36 uA, an Iref1 of 5.00 uA, a W of 113.2 ns, 11.04 pA/rtHz at OUTP from the 18 units and 1.83 pA/rtHz out of the M1 stack. The duration term is there and has its predicted size, but on this design it holds 11 % of the charge noise power and not about half. The current out of the M1 stack reaches the charge with the gain of the static current over Iref1, 2.07, which gives 3.8 pA/rtHz against the 11.04 pA/rtHz of the plateau. The charge case alone therefore cannot tell the duration term from nothing, and the duration case measures it by itself. Hand runs on the work tree after commit fc12a5a gave ratios from 0.885 to 1.161 for the plateau deck with the seeds 2 to 9, and 1.008 on average over the seeds 1 to 9. The charge deck gave 1.257, 0.808 and 1.054 with the seeds 2 to 4.

The run took 83 s of processor time, 58 s of it in the charge deck and 14 s in the duration deck. That is more than the minute the cross-check was meant to keep to, because each period of the pulse decks takes about 1.4 s at the 1 ns step limit, and with fewer pulses the limit of trnoise-charge would lie less than two spreads from 1.

Run times
---------

On this machine with 8 cores, the run of attempt 1 took 2 min 14 s of wall time and 16 min 21 s of processor time for the whole ``signoff run signoff/ssi_dac.toml`` on the schematic, with ngspice free to use several threads. Since attempt 2 every ngspice run has one thread, because parallel runs with several threads each stalled one another. One jitter run of three transients at the tight tolerances then takes about 42 s, alone or eight at a time. The whole run of attempt 3 took 3 min 45 s of wall time and 27 min 8 s of processor time, and its trim search (``make trim``, 42 transients) 1 min 44 s and 11 min 17 s.

The steering drivers add 30 transistors to each half, 60 to the 46 of attempt 4, and every transient of the benches takes about 13,000 steps, which the 100 ps step limit sets. A pulse run at tt and 27 C took 50 s against 24 s for the schematic of attempt 4, both run side by side on the loaded machine. With the drivers, ``.ci/run`` took 126 min 20 s of processor time at commit 6166ef3, past the 100 min that a machine of two cores allows for its 60 min.

Two decks now take longer steps where the figure allows it. The jitter deck has a 1 ns step limit at its tight tolerances. On the schematic of attempt 5 at ff_wcs and 125 C it gave a charge step within 0.03 % of the 100 ps limit (1.00209 against 1.00175 fC) in 85 s against 181 s of processor time. The trim search and the room-temperature ratio of the trim window run ``benches/charge.sp``, the pulse deck with a 1 ns step limit at reltol 1e-4, which only writes the output current. At tt and 27 C it gave the charge within 0.002 % of the pulse bench (1.37960 against 1.37958 pC) in 8.1 s against 30.9 s, and the trim search on attempt 5 chose the same seven codes in 5 min 35 s of processor time against about 28 min. The pulse and steering benches keep the 100 ps limit, because the glitch and the peak are read from single points of the first nanoseconds. With both decks and the schematic of attempt 8, ``.ci/run`` at commit 011917a took 21 min 18 s of wall time and 97 min 36 s of processor time on this machine with 8 cores. That is within the 100 min, but with little to spare for the benches of the next issues.

The halves and bias benches run in the steps of the charge deck. The runs of ``.ci/run`` below were all held to two cores with ``taskset -c 0,1`` on a fresh clone with an empty HOME and CI=true, so their processor times are those that a machine of two cores spends.

.. list-table::
   :header-rows: 1

   * - commit
     - content
     - wall time
     - processor time
   * - fc12a5a
     - attempt 8 before the halves and bias benches
     - 18 min 11 s
     - 32 min 57 s
   * - 58c810c
     - with the halves and bias benches, the sensitivity test and the transient-noise cross-check
     - 32 min 42 s
     - 60 min 4 s
   * - f8a5ffa
     - the same with the repairs of the guard-ring check and of the instance checks
     - 34 min 4 s
     - 62 min 44 s
   * - 054ed28
     - the same with the halves deck at an abstol of 0.1 pA
     - 37 min 23 s
     - 67 min 25 s
   * - 1a1baa9
     - attempt 11, with the pull-down of a1 and BOOST, and the design model's cross-checks
     - 51 min 47 s
     - 94 min 56 s
   * - 6776559
     - the same with the trim search beside the test suite
     - 47 min 17 s
     - 89 min 46 s
   * - c0633bb
     - the same, with only two documents changed
     - 54 min 27 s
     - 103 min 28 s

In the run at f8a5ffa the test suite took 4 min 49 s, the trim search 1 min 30 s, the sign-off of the library 1 min 52 s and the sign-off of the DAC 25 min 52 s, most of it in the halves row. In the run at 054ed28 the same parts took 6 min 28 s, 1 min 31 s, 1 min 49 s and 27 min 32 s, so two runs of nearly the same files differ by about 10 % in wall time. Taken from the times of the files in each run folder of that sign-off, the 270 runs of the halves bench lasted 21.7 min in all, the 21 jitter runs 17.0 min, the 21 pulse runs 8.2 min, the 21 bias runs 2.8 min, the two steering runs 1.1 min and the 21 noise runs 0.4 min, each run on a core of its own. The test suite spends most of its time in the cross-checks that run benches, about 90 s in the transient-noise cross-check and 50 s in the ten samples of ``tests/halves.test``. The characterisation of the halves row at every corner with 200 samples is ``make monte-carlo``, outside CI. In the run at 1a1baa9 the test suite took 7 min 48 s, the trim search and the sign-off of the library 5 min 29 s together, and the sign-off of the DAC 38 min 30 s. From the times of its run folders, the 21 jitter runs took 13.0 min of wall time on the two cores, the pulse and noise runs 5.8 min, the 270 runs of the halves bench 17.0 min, and the bias and steering runs 2.8 min. The jitter and halves runs cost about half as much again as on attempt 8, because the pull-down's one-shot gives the solver fast edges in every period. That puts ``.ci/run`` past the 45 minutes that leave room for the Monte Carlo, though within its 60. The design model predicted 42.1 min for the schematic of attempt 11, from the MOS count alone, and so missed the cost of the edges. From this commit ``make check`` runs the trim search beside the test suite, which runs on one core. In the run at 6776559 the test suite and the trim search took 8 min 5 s together, the sign-off of the library 2 min 10 s and the sign-off of the DAC 37 min 0 s. The run at c0633bb spent 15 % more processor time on the same files, with no other simulation on the machine, so one run gives the time of ``.ci/run`` here only to within about that much.

``make extracted-time`` (``sim/extracted_half.tcl``) times the jitter bench of the DAC three ways, on the schematic, with the capacitor array of half P and the decoupling of both bias lines taken from the pex netlists of ``signoff run signoff/lofts.toml``, and with the tiled mirror as well. Every MOS of the DAC stays a schematic device in the second deck. The tiled mirror places M2 and M1 in parallel where the DAC stacks them, and ties the gates of M3 to IREF, so its deck is not the DAC's circuit and gives a run time alone. The runs below were made on attempt 8 at tt and 27 C with code 5, each on one core of the loaded machine, four times each, and the solver counts come from the ``rusage`` line of each log.

.. list-table::
   :header-rows: 1

   * - deck
     - MOS
     - MIM
     - wiring capacitors
     - equations
     - iterations
     - wall time
     - ms per iteration, best run
   * - schematic
     - 137
     - 14
     - 0
     - 551
     - 26,148
     - 44.4 to 69.3 s
     - 1.70
   * - capacitor array and decoupling extracted
     - 137
     - 206
     - 17
     - 743
     - 26,591
     - 54.2 to 80.0 s
     - 2.04
   * - with the tiled mirror
     - 366
     - 206
     - 47
     - 1,427
     - 25,220
     - 124.6 to 224.6 s
     - 4.94

The number of iterations barely moves, and the time per iteration follows the MOS count, about 12.4 us per MOS per iteration on the schematic and 12.7 us for the units that the tiled mirror adds. The design model therefore scales the CPU time of each bench by the MOS count of the netlist. With the extracted capacitor array the pulse charge was 10.9 % larger and the edge charge 2.7 times that of the schematic at the same code, from the capacitance of the array's wiring, about 155 fF against 1.31 pF, and deleting the 16 wiring capacitors of the pex netlist gave the schematic's figures back. The trim codes of ``dac/trim_table.txt`` will therefore move after extraction.

Design model
------------

``dac/model.tcl`` predicts the worst figure of every binding row for a set of sizes, so that the sizes can be chosen against all rows at once. A design point is the committed ``dac/ssi_dac_params.spice`` with the overrides of one entry of ``dac/designs.tcl``, which may also change the height of a stack, remove the booster, add the pull-down of a1, add a trim for each half, or let the model choose the fixed MIM units of C so that the middle trim code meets the trim target at tt and 27 C. ``make model`` evaluates every design point at the 21 conditions, two points at a time, and writes the map ``dac/model_map.txt`` and the figures of the kept point at every condition, ``dac/model_table.txt``. Both files are generated and say so.

The device data come from the kit. For each condition the model writes one ngspice deck in which every device of half P and of the shared branches runs alone at its own current, as the mirrors of the schematic set it, and in the form of the schematic, units of 2 um by 2 um with their multiplier and stacks of units in series. A diode-connected replica finds the gate voltage of each device, with its source on the node that it has in the DAC, and a copy of the device then runs with its gate, source and drain held by sources at the replica's voltages, so that no other device's noise reaches it. The deck prints the current, the gate capacitance and the saturation voltage of each copy, takes its drain conductance from a step of 10 mV on the drain, and its gm and drain noise at 10 kHz and 10 MHz from ``.noise``. It also sweeps the gate of M5 for its turn-off curve and the drain of M1 for its output curve, and gives the capacitance of one MIM unit from an AC run. The drain of M5 and MB sits where the source of their cascode lies, a little below the drain of M2. With the booster, the deck also finds the highest gate voltage of M3, where the clamp of BOOST takes the load current, and the drain voltage of M3 carrying I1 there.

.. list-table::
   :header-rows: 1

   * - row
     - how the model predicts it
   * - plateau_noise
     - The drain noise of each device over its gm, carried to OUTP by its gain. With the booster, MB and the gate of M5 see the same a1, the load ML and its diode MQ reach it over gm of MB, and M8 and M2 through MQ. Without it, M3, M4 and M1 set a1 and M2 reaches it through both M1 and the gate of M3, which cancel when M1 and M3 have the same gm. The white part is the drain noise at 10 MHz.
   * - half_charge_mismatch
     - The kit's threshold sigma of each device, 3.9 mV um for nmos and 2.2 mV um for pmos over the root of its gate area, times the charge change of the pulse model when that device's threshold moves by 1 mV. M5 moves its own turn-off curve, MB and ML move a1 with the booster and M3 without it, M1 moves I1, and the clamp replica and its switch move the charging level. The capacitor of each half adds the kit's MIM scale sigma. The row is 3 root 2 times one half's sigma. A trim of each half leaves its step over root 12 and the change of each device's share from 27 C.
   * - edge_charge_per_ns, peak_current
     - The pulse model: the top plate falls from the charging level at I1 over C until it reaches a1 plus the drain voltage of M3 that carries I1, at its saturation edge without the booster and in deep triode with it. a1 then falls at I1 over C plus the capacitance of a1, M1 following its output curve and M5 its turn-off curve, until the pull-down, where there is one, takes the current away 3 ns after it has fallen to the fraction of its load. The output counts from 5 ns after phase 1 ends, when the steering driver has made, to the phase end 196.3 ns after it. The edge figure is the charge of the last ns, the peak the plateau times the steering row's limit of 1.03. The trim code of each corner is the one whose ratio lies nearest the trim target at 27 C.
   * - supply_current
     - Iref0, the bias branches and the booster loads, each charging source in phase 1, both M5 all period less the pulse into OUTP, the clamp current, the drivers at 0.4 uA each and the load of the pull-down.
   * - plateau_droop
     - The move of the top plate between the two ends of the droop row, over the gain of M3 and of the booster, times gm over I of M5.
   * - cell_area
     - Every transistor unit at 40.7 um2, the share of one unit in lofts_mirror_dac, every MIM unit at 85.8 um2, its share in lofts_mim_dac, and every switch and driver device at the 7.4 um2 of lofts_ring_nswitch.
   * - headroom
     - At ss_bcs, -40 C and 1.08 V, the supply less the charging level, the drop of S1 and the saturation voltage of the charging source, the supply less the booster output and the saturation voltage of its load, and the supply less the IREF pin.
   * - CI time
     - The CPU minutes of each bench at commit 054ed28 scaled by the MOS count of the point, over two cores, with the 9.8 min of the steps around them. The extracted count takes every unit of a stack as a device and leaves out the dummy units of the tiled arrays.

The model leaves out the glitch of the drivers, which it takes at the row's limit, the slow node of the booster in the fall, and the wiring of the layout except 297 fF on a1 and 155 fF on the top plate, both carried as capacitance to VSS. The 297 fF was the wiring of the tiled mirror in its pex netlist when the model was written, and the 155 fF is the wiring of lofts_mim_dac in the timed transient of the extracted half (section Run times). The model therefore leaves out the coupling of a1 to the M5 drains of both branches, which fails the peak row once the wiring of lofts_mirror_dac is added to the schematic (Library, section Cascode mirror).

The cross-checks of ``tests/crosscheck.test`` run the model at tt and 27 C with the code of the trim table and compare it with the benches of the same file, each within a tolerance that a factor of 2 or a swapped edge would break. On attempt 11 the model gave a plateau of 10.24 uA against 10.06 uA from the pulse bench, a charge of 1.382 against 1.338 pC, a peak ratio of 1.491 against 1.530, a supply of 44.06 against 43.58 uA, a time to half the plateau of 140.3 against 139.0 ns and a noise of 11.61 against 11.61 pA/rtHz from the noise bench. The charge and the time carry the 155 fF of wiring on the top plate, which the schematic lacks. Its droop of 0.014 % against 0.98 % is off by a factor of about 70, because the droop of the booster design does not come from the gain of M3 and the booster, and crosscheck-model-droop stays in the suite as a listed miss.

Map of node a1
--------------

``make model`` at commit b1a643c, with 155 fF of wiring on the top plate, gave the map below, the worst figure of each row over the 21 conditions and the rows that each design point misses. The points are the entries of ``dac/designs.tcl``. edge is in %/ns, noise in pA/rtHz, halves in % (trimmed, where the point trims each half), droop in %, supply in uA, area in um2 and the headroom in mV, the least of the margins at ss_bcs, -40 C and 1.08 V. ci and ext ci are the predicted minutes of ``.ci/run`` on two cores on the schematic and after extraction, and C the fixed MIM units.

.. list-table::
   :header-rows: 1

   * - design
     - edge
     - peak
     - noise
     - halves
     - droop
     - supply
     - area
     - headroom
     - ci, ext ci
     - C
     - misses
   * - attempt 8, a clamp switch of 0.3 um and no pull-down
     - 0.0631
     - 1.610
     - 12.01
     - 14.82
     - 0.03
     - 44.4
     - 24,668
     - -1955
     - 35.4, 76.1
     - 37
     - edge, peak, noise, halves, area, headroom
   * - booster and its chain at 5 uA, four units high
     - 0.1631
     - 1.648
     - 7.60
     - 4.10
     - 0.06
     - 53.7
     - 36,936
     - -110
     - 41.4, 141.9
     - 25
     - edge, peak, noise, halves, supply, area, headroom
   * - no booster, lower gm/Id
     - 0.1539
     - 1.616
     - 4.11
     - 2.98
     - 2.26
     - 36.7
     - 30,596
     - 59
     - 36.1, 102.1
     - 47
     - edge, peak, droop, area
   * - attempt 8 with I1 of 7.5 uA and a larger C
     - 0.0410
     - 1.631
     - 12.01
     - 29.74
     - 0.03
     - 49.4
     - 27,434
     - -4805
     - 35.4, 81.7
     - 46
     - peak, noise, halves, area, headroom
   * - attempt 8 with a trim of each half in 1 % steps
     - 0.0631
     - 1.610
     - 12.01
     - 6.84 trimmed, 14.82 untrimmed
     - 0.03
     - 44.4
     - 24,668
     - -1955
     - 35.4, 76.1
     - 37
     - edge, peak, noise, halves, area, headroom
   * - no booster, lower gm/Id, pull-down of a1
     - 0.0000
     - 1.905
     - 4.11
     - 3.24
     - 2.79
     - 42.6
     - 37,100
     - 59
     - 43.2, 113.3
     - 73
     - peak, halves, droop, area
   * - booster at 5 uA with the pull-down
     - 0.0000
     - 1.577
     - 7.60
     - 4.57
     - 0.07
     - 54.5
     - 41,227
     - -110
     - 51.5, 151.6
     - 40
     - noise, halves, supply, area, headroom
   * - kept, attempt 11: attempt 8 with the pull-down of a1 and BOOST and a clamp switch of 2 um
     - 0.0000
     - 1.576
     - 12.01
     - 9.91
     - 0.02
     - 45.0
     - 26,185
     - -8
     - 42.1, 81.0
     - 42
     - noise, halves, area, headroom

The map also flags the plateau row for every point with the booster, because the model's plateau runs up to 10.64 uA at ss and -40 C, where the benches give at most 10.24 uA (crosscheck-model-plateau holds it within 5 % at tt and 27 C). The table leaves that flag out.

No point meets every binding row. The noise row and the halves row pull against the supply, the area and the fall. With the booster, MB carries a fifth of the plateau current at the density of M5, so the white and flicker noise of its load, its bias diode, M8 and M2 reach OUTP with the gain of M5 over MB. At 5 uA in MB and its chain the noise falls to 7.6 pA/rtHz at ff and 125 C, most of it white, but the supply rises to 53.7 uA. Without the booster, the cascode M3 and the diode M4 set a1, their noise is only their own, M2 cancels through M1 and the gate of M3, and the noise falls to 4.1 pA/rtHz with M5 at a lower gm/Id. The cascode then droops by 2.3 to 2.8 % at -40 C, because the intrinsic gain of an sg13_lv_nmos of 8 um stays near 60 to 86, and its small swing above the saturation voltage of M3 needs a C of 47 to 73 units, which takes the area to 31,000 to 37,000 um2. The halves row asks for four times the gate area of M5, MB or M3 and M1 of attempt 8, with the same cost in area and a capacitance of a1 of 3.0 to 4.0 pF in the model, against 0.94 pF in the kept point. A trim of each half in 1 % steps leaves 6.84 % of attempt 8's 14.82 %, still twice the row.

The fall is the one conflict that a structural change removes. With a pull-down of a1 once the output has fallen to 80 %, the edge figure of every point drops to nothing in the model, whatever the capacitance of a1. The design therefore takes the pull-down (design review N1), and where no point meets the other rows it keeps the nearest one, attempt 8 with the pull-down and a clamp switch of 2 um. The points that meet the noise row miss the supply row by 4 uA or the droop row and the area by far more, while the kept point adds about 1 uA to the model's supply of attempt 8. The conflict that stays is the noise row at twice its limit and the halves row at three times, which need the booster chain at 5 uA or the cascode at a lower gm/Id, and in either case some 1.6 to 1.9 times the cell area row, where the kept point already stands at 26,185 um2 in the model before its wiring. The model also puts the charging path of the kept point 8 mV short of its saturation voltage at ss_bcs, -40 C and 1.08 V, from the drop of S1, where the crossing run of the next section found the rows met.

Attempts 9 to 11, pull-down of a1
---------------------------------

Attempt 9 (commit 4530729) adds the pull-down of a1 to attempt 8, as the map chose, widens the clamp switch to 2 um (design review W4), and takes C to 42 fixed units, where the model put the middle code of tt on the trim target. The trim search then chose codes from 2 at ff_wcs to 14 at ss_bcs. ``signoff run signoff/ssi_dac.toml`` on its schematic gave the worst figures below over the 21 conditions, with the model's prediction of the same point beside them, from ``make model`` on the work tree of that commit, when the model still held 60 fF of wiring on the top plate.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - attempt 9
     - model
     - attempt 8
   * - edge_charge_per_ns
     - 0.05 %/ns
     - 0.0303 at ff_bcs, 125 C, met at all 21
     - 0.0000
     - 0.0844, five misses
   * - peak_current
     - 1.6
     - 1.581 at tt, -40 C
     - 1.594
     - 1.59
   * - plateau_noise
     - 6 pA/rtHz
     - 12.01 at tt, -40 C
     - 12.01
     - 12.01
   * - half_charge_mismatch
     - 3 %
     - 12.35 % at ss_bcs, -40 C, from 269 of 270 samples
     - 9.96
     - 15.17
   * - supply_current
     - 50 uA
     - 51.66 at ff_bcs, 125 C, two misses
     - 45.9
     - 49.1
   * - plateau_current
     - 9.5 to 10.5 uA
     - 9.78 to 10.24
     - 9.57 to 10.64
     - 9.75 to 10.18
   * - plateau_droop
     - 2 %
     - 2.23 at ff_bcs, 125 C, one miss
     - 0.02
     - 1.98
   * - steering_glitch
     - 1.03
     - 1.050 at tt, -40 C
     - not predicted
     - 1.050
   * - clamp_charge
     - 0.55 pC
     - 0.258 at ss_wcs, -40 C, four misses
     - not predicted
     - 0.982

The pull-down met the edge row at every condition, and the clamp switch took the halves row at ss_bcs and -40 C from 15.17 to 12.35 %. Sample 23 at tt and -40 C found no operating point in the halves deck with its shunt of 1 Tohm, so the halves row gave no figure, and the table takes the other 269 samples. Three rows that attempt 8 met now missed. The design review of the pull-down (design review R9-1 to R9-10) found why. MPD held a1 at VSS while the gate of M3 stayed high, so M3 drained the top plate to about 10 mV in every period and the clamp had little of phase 1 left (R9-1). Once SENSE was parked by XSD, the trip inverter drew 1.7 uA until a1 recovered in phase 1 (R9-2). Phase 1 then restarted a1 and the top plate from VSS, and at ff and 125 C the booster loop had not settled when phase 2 began (R9-3). The model missed the supply and the droop, because it holds neither the refill of a drained top plate nor the settling of the loop. The trip came 21 to 27 ns after the output passed 80 %, at 29 to 52 % of the plateau, because the difference of two currents near 1 uA charges SENSE slowly (R9-4).

Attempt 10 (commit 214c305) weakens the pmos of the trip inverter to 0.15 um by 2 um and drops the shunt of the halves deck. Its pulse, jitter and noise runs at the 21 conditions gave an edge figure of at most 0.0313 %/ns, a peak of at most 1.563, a supply of at most 50.62 uA at ff_wcs and 125 C, a droop of at most 2.27 % at ff_bcs and 125 C and a clamp charge of at least 0.257 pC at ss_wcs and -40 C. The run was stopped before the halves, bias and steering benches to free the cores for attempt 11, so those rows have no figure for attempt 10.

Attempt 11 (commit 4bf0647) drives a second nmos from BOOST to VSS from PULL, as the review proposed for R9-1, so that M3 turns off with M5 and the top plate keeps what is left of its charge. It also halves the sense current, with MS a stack of two units and its load one unit wide. The trim search chose codes from 1 at ff_wcs to 12 at ss_bcs.
``signoff run signoff/ssi_dac.toml`` on its schematic gave the worst figures below, with the prediction of ``make model`` for the kept point beside them.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - attempt 11
     - model
   * - edge_charge_per_ns
     - 0.05 %/ns
     - 0.0266 at ff_bcs, 125 C, met at all 21
     - 0.0000
   * - peak_current
     - 1.6
     - 1.587 at tt, -40 C
     - 1.576
   * - plateau_noise
     - 6 pA/rtHz
     - 12.01 at tt, -40 C, 10.75 at ff_bcs and ff_wcs, 125 C
     - 12.01
   * - half_charge_mismatch
     - 3 %
     - 9.72 % at ff_wcs, -40 C, 6.02 % at ff_wcs, 125 C
     - 9.91
   * - supply_current
     - 50 uA
     - 47.56 at ff_bcs, 125 C
     - 45.0
   * - plateau_current
     - 9.5 to 10.5 uA
     - 9.84 to 10.26
     - 9.57 to 10.64
   * - plateau_droop
     - 2 %
     - 2.67 at ff_wcs, 125 C, six misses, all at 125 C
     - 0.02
   * - steering_glitch
     - 1.03
     - 1.048 at tt, -40 C, six misses, five at -40 C and one at 27 C
     - not predicted
   * - clamp_charge
     - 0.55 pC
     - 1.696 at ss_bcs, -40 C
     - not predicted
   * - clamp_charge_mismatch
     - 0.55 pC in every sample
     - 1.568 at ss_bcs, -40 C
     - not predicted

The halves row ran all 270 samples without the shunt. Keeping the top plate brought the clamp charge back above 1.5 pC at every condition and the supply under 48 uA, and the weaker trip inverter and the smaller sense current took another 1 uA off at ff and 125 C. What remains of the pull-down's cost is the droop at 125 C. The output falls by about 2.7 % from 20 ns to 90 ns into phase 2 at ff_wcs and 125 C (10.06 to 9.78 uA), because BOOST, taken to VSS in each phase 2, comes back through its load of 2 uA into XCB in phase 1, and at 125 C the loop is still settling when the next phase 2 begins (design review R9-3). The model predicts the droop only from the gain of M3 and the booster, so it misses this, as it missed the droop of 1.98 % of attempt 8.

The pulse bench at 1.08 V ran once at each crossing. At ss_bcs and -40 C it gave a peak of 1.486, a supply of 39.1 uA, a plateau of 9.57 uA, a droop of 1.98 %, a glitch of 0.965 and a clamp charge of 1.236 pC, with a pulse charge of 1.264 pC against 1.332 pC at 1.2 V. At ff_wcs and 125 C it gave a peak of 1.472, a supply of 45.8 uA, a plateau of 9.83 uA, a droop of 2.60 %, a glitch of 1.006 and a clamp charge of 2.098 pC. Every row of the pulse bench held at ss_bcs and -40 C, and the droop missed at ff_wcs and 125 C as it does at 1.2 V. In the model's device run at ss_bcs, -40 C and 1.08 V the clamp switch of 2 um drops 13.3 mV, where the switch of 0.3 um could not carry the clamp current at all.

Kept design
-----------

Attempt 11 is the design that the schematic, ``dac/ssi_dac_params.spice`` and ``dac/trim_table.txt`` now hold. It is the point of the map nearest to all rows. It meets the edge, peak, supply, plateau current, clamp and both steering peak rows at every condition and the clamp row in every sample, and it misses the noise row at every condition (12.01 pA/rtHz at worst), the halves row at all nine conditions (9.72 % at worst), the droop row at six conditions at 125 C (2.67 % at worst) and the glitch row at six conditions (1.048 at worst). Against attempt 8 it closes the edge row, which missed at five conditions, and takes the halves row from 15.17 to 9.72 %, and it opens the droop row at 125 C. The map shows what the noise and halves rows would cost, the booster chain at 5 uA and 4 uA more supply than the supply row allows, or no booster and about 1.6 times the cell area row with a droop past its row, so both stay pending with their figures, and the layout issues take the design as it stands.
