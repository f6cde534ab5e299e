Sizing
======

``suction-gain size specs/pfb_ota.toml`` (run by ``make``) turns the gm/ID tables into a sized
``pfb_ota`` and its baseline ``fc_ota``. It writes ``build/sizing/pfb_ota.json``,
``build/sizing/fc_ota.json`` and ``build/sizing/report.txt``, and prints the report. The design
spec in ``specs/`` holds our targets (load, UGF and phase margin with their margins, current,
swing, VCM window, trim bits and allowances, and the device roles). The limits stay in
``signoff/*.limits.toml``, and the sizing reads only the corners from there.

The amplifier
-------------

The core is an NMOS pair (M1) folded into PMOS cascodes (M3) at the nodes X, with PMOS sources (M2)
above X, NMOS cascodes (M4) and sinks (M5) below the outputs, and the cross-coupled pair M6 on X.
In differential mode M6 puts a negative conductance -gm6 on each X. The half circuit, solved
exactly over X, OUT and Y, gives

.. code-block:: text

    Av = -gm1 (gm3 + go3) / (Gx (Glow + go3) + Glow (gm3 + go3))
    Gx   = go1 + go2 + go6 - gm6
    Glow = go4 go5 / (go5 + gm4 + go4)

with gm3 and gm4 taken as gm + gmbs, because the cascode sources sit above their bulk. For gm3 much
larger than go3 this is the plan's full form, and ``core.gain_short`` keeps the short form
-gm1 gm3 / (go3 (go1 + go2 + go5 - gm6)) for the report. The dominant pole crosses into the right
half-plane where the denominator is zero, at

.. code-block:: text

    gm6 = go1 + go2 + go6 + Glow (gm3 + go3) / (Glow + go3)

which is a few microsiemens past go1 + go2 + go6 (``core.crossing_gm6``). The trim sets gm6 through
IADJ, the tail current of M6, and the gain is as high as the trim can get to that point at every
output level.

``core.response`` solves the same three nodes with their capacitances, and ``core.unity_crossing``
finds the UGF and the phase margin of the unity-feedback loop, in which each output returns to the
input of its own side. ``core.two_sided`` solves both halves at once with the CMFB closed, for a
differential output level where one output sits high and the other low, so that M3 and M4 of the
two sides have different drain voltages.

How the sizing works
--------------------

Every current in the block is a mirror of IBIAS, so at each corner a device carries its designed
current and its VGS follows. The sizing therefore looks every device up by its current density
(``at_id_w``) at the VDS and VSB that the bias gives it at that corner, and every conductance and
capacitance in the report comes from that point. Widths are whole 2 um fingers, the finger of the
tables, because the kit's per-width figures move with the finger width.

The steps, in the order the tool takes them:

1. **M2 first.** The folding source sits under VDD with little room, so it is sized for a low
   VDSAT. The tool takes the least gm/ID from the spec's list (the smallest M2, so the least
   capacitance on X) whose VDSAT at ss_hot stays under ``vdsat_max_v``. X is then placed the
   largest VDSAT of M2 over the corners plus ``drain_margin_v`` under VDD, and the wide-swing bias
   of the netlist must hold it there. Y is placed the same way over M5.
2. **M3.** From the spec's lengths and gm/IDs the tool takes the one with the least Cgs per gm
   (the highest folding pole) that keeps (gm + gmbs)/gds at ``gain_min`` with the top output at
   ss_hot and 1.62 V.
3. **CMFB sense.** Two split-tail pairs of nfet_01v8_lvt compare each output with VCM, with a
   poly resistor between the two sources of each pair. Their drains fold into a PMOS source that
   sits as low under VDD as M2, which leaves the sense devices room at 1.62 V. The tool takes the
   sense gm/ID from 15 to 20 that leaves the most tail headroom with an output at 0.75 V at ss_cold
   and ss_hot. M5 is modelled as its fixed part (``fixed_share`` of the cascode current, set by the
   CMFB's servo in the netlist) beside the CMFB share, a shorter device whose output conductance
   adds to go5 and moves the crossing. The netlist notes describe the circuit around them.
4. **Currents, in passes.** gm1 is set so that the UGF at ss_hot, with the whole output
   capacitance (the bare 0.5 pF, the cascode drains, the gate of M1 that the feedback wire drives,
   the sense gates), is ``ugf_margin`` times the specification's 100 MHz, and no higher. The
   cascode current is set so that the folding pole, gm3 over every capacitance on X, sits at
   ``fold_pole_ratio`` times the UGF at the worst corner. Each pass resizes the devices, chooses
   VCM, places the crossings and the trim range, and evaluates UGF, folding pole and phase margin
   at every corner; the passes stop when both currents move by less than 3 %.
5. **VCM.** Between 0.95 and 1.10 V the tool bisects for the VCM where the rows that gain headroom
   with VCM (input tail, M4 at the bottom output, the sense tail at the bottom output) meet the
   rows that lose it (M1, M3 at the top output), at ss_cold and at ss_hot, with M2 and the copy
   at their full current. Among the VCMs it tried it keeps the one whose worst row, and then next
   worst, is best.
6. **M6 and the crossings.** M6 is sized at its ss_hot crossing, where it carries the most, at the
   spec's gm/ID there, so that every corner's crossing is within its reach. At each corner the
   crossing IADJ is found by bisection on the VGS of M6, with the VSB of M6 and the conductance of
   the IADJ/2 copy following.
7. **Trim.** IADJ = LSB x (base + TRIM[6:0]). The LSB is IBIAS over a whole number of reference
   units, so the DAC unit is a mirror of IBIAS and never a replica of go1 + go2. The tool takes the
   finest LSB whose 128 codes hold the lowest and the highest crossing, each moved outward by its
   own allowance and ``end_margin_codes`` (4, the margin that ``trim_range`` and ``mc_trim_margin``
   want), and puts the base in the middle of the bases that do. When nothing fits, the report says
   so and the sizing goes on, so that sign-off judges the result. The ends come from one of two
   passes, and the report says which. The first takes the predicted crossings of every corner and
   the spec's ``allowance_low_ua`` and ``allowance_high_ua``. The second, used whenever the spec
   has a ``[trim.measured]`` table, takes the crossings measured on the schematic at the two end
   corners with three sigma of each end's own spread, and an LSB no finer than
   ``level_spread_ua`` over ``candidate_codes`` - 1, so that the candidate codes of ``loop_gain``
   span the crossing's movement over the swing (see "The second pass of the trim ends").
8. **The IADJ/2 copy.** A PMOS copy of IADJ/2 beside each M2 keeps the current of M3 off the code.
   Its fingers carry 2\ :sup:`from_bit` LSBs / 2 each and follow TRIM[6:3]; the three low bits and
   the base are left out, because a finger of half an LSB would be narrower than the tables'
   finger. The rest, at most 0.64 uA at the default spec, comes out of M3 and the CMFB. The copy's
   gates, not its drains, are switched, so its switches put nothing on X, while every copy drain
   does.
9. **Predictions.** At each corner the tool tries up to four codes just below the crossing, as the
   ``loop_gain`` search will, and keeps the one with the highest least gain over the five output
   levels whose pole stays in the left half-plane at every level. At that code it reports the
   gain at each level, UGF, phase margin, folding pole, go2, every capacitance on X, the headroom
   of every device at both swing ends, and the total current.

``fc_ota`` is the same core without M6, the DAC and the copy. Their current (IADJ at the tt code and
the trim references) goes to the input pair and the folding branch in proportion, so both
amplifiers draw the same total current at tt, and the devices scale with their currents.

Refusals
--------

The sizing stops with one line that says why, rather than writing a sizing that cannot work.

.. list-table::
   :header-rows: 1

   * - bound
     - refused when
   * - CMFB sense tails
     - any sense tail is below its VDSAT at ss_cold or ss_hot with an output at 0.75 V, 1.25 V or
       either swing end
   * - VCM window
     - no VCM between 0.95 and 1.10 V keeps every device of the rows above at or over its VDSAT
   * - headroom
     - any device of the signal path is below its VDSAT at a swing end at any corner
   * - current
     - the total current at any corner exceeds ``current_budget_ua``
   * - inputs
     - the spec file or a key is missing or garbled, a table is missing or stale, or the kit is
       not the one the tables were built for

A trim range that does not hold the allowances is not refused; the report prints the reason.

The equation test
-----------------

``make check-equations`` builds the differential core of the sizing in ngspice at tt, with ideal
gate voltages from the sizing, ideal tail currents for M1 and M6 and an ideal CMFB on M5, and the
IADJ/2 copy drawn bit by bit with its gates switched as in the block. The outputs return to the
inputs through 1 TH inductors, so the operating point is that of unity feedback while the 1 Hz gain
is open loop. The core is fed with the operating point of the same simulation, so the tables'
error does not enter, and must agree with the simulated gain within 1.5 dB. The code comes from
the sizing: the lowest code where a wrong sign of gm6 moves the predicted gain by 9 dB or more,
while a 5 % error in go2 moves it by 0.75 dB or less. The same run sweeps the codes around the
predicted crossing and finds where the 1 Hz gain changes sign.

In ``make check-equations`` at commit a4dd510 the code was 12. The simulation gave 69.595 dB and
the core 69.578 dB; a flipped gm6 would give 59.909 dB, 9.7 dB lower. The crossing was at code
31.23 in the simulation and 32.38 in the sizing's prediction from the tables, 1.15 codes apart.
The bench's M5 is the fixed part beside the CMFB share, as in the block. The ``[[fault]]`` entry
``gm6_sign_flip`` flips the sign in ``core.cross_conductance`` and runs the same test, which then
misses by about 9.7 dB.

``make bench-sizing`` times one whole sizing beside one ngspice operating point of the same core.
At commit a99c526 on this 8-core machine the sizing took 39.0 s and the operating point 5.9 s (most
of it the loading of the kit's models), a ratio of 6.6.

What the predictions leave out
------------------------------

The predictions are for the schematic with ideal bias voltages at their designed values. They
leave out the bias network, wiring, the CMFB's own poles and mismatch. The DM gain at a code is as
good as the tables near the crossing, where a 5 % error in go2 moves the crossing by about a code;
the equation test measures that distance at tt. The netlist's bias puts X and Y where the sizing
placed them only at tt: its cascode gate generators hang on poly resistors, so at the corners with
high or low resistors VSD of M2 moves by tens of millivolts and go2 with it. The schematic report
of the runs folder gives the prediction error of every row at every corner.

The report of the default spec
------------------------------

``make size`` at commit a4dd510 on 2026-12-25 printed:

.. code-block:: text

    Sizing of pfb_ota and fc_ota from specs/pfb_ota.toml

    Devices (W and current per device; fc_ota where it differs)
      role       device           L um       fingers     W um     I uA   fc W um  fc I uA
      sense_tail nfet_01v8           4        42 x 2    84.00    16.00     84.00    16.00
      m0         nfet_01v8           2        69 x 2   138.00    87.80    160.00   101.79
      m1         nfet_01v8         0.5        15 x 2    30.00    43.90     34.00    50.89
      m2         pfet_01v8         0.5        62 x 2   124.00    82.68    144.00    95.85
      m3         pfet_01v8        0.35        20 x 2    40.00    38.78     46.00    44.96
      m4         nfet_01v8           1        10 x 2    20.00    38.78     24.00    44.96
      m5         nfet_01v8           2        15 x 2    30.00    38.78     34.00    44.96
      m6         nfet_01v8           1         1 x 2     2.00     3.17         -        -
      share      nfet_01v8         0.5         4 x 2     8.00    17.45     10.00    20.23
      sense      nfet_01v8_lvt       1        16 x 2    32.00    16.00     32.00    16.00
      copy       pfet_01v8         0.5         1 x 2     2.00     0.38         -        -
      dac        nfet_01v8           2         1 x 2     2.00     0.19         -        -
      M2 at gm/ID 14: the least whose VDSAT at ss_hot stays under 140 mV
      M3 at L = 0.35 um and gm/ID 14: the fastest that keeps gm/gds 20 at the top output at ss_hot
      CMFB sense at gm/ID 20: the most tail headroom with an output at 0.75 V
      M6 carries IADJ/2 (tt current shown) and is sized at its ss_hot crossing
      6 passes; converged within 3 %.

    Bias, VCM and trim
      VCM = 0.970 V, chosen in 0.95 to 1.1 V at ss_cold and ss_hot
      X sits 181 mV under VDD and Y 263 mV over VSS, held by the wide-swing bias
      IADJ = LSB x (1 + TRIM[6:0]), LSB = IBIAS / 52 = 0.1923 uA, 0.19 to 24.62 uA
      The IADJ/2 copy beside each M2 follows TRIM[6:2] in fingers of 0.385 uA, with 0 for the base; the rest, at most 0.29 uA, comes out of M3
      Trim ends: first pass, from the predicted crossings with allowances of 12 uA (low) and 12 uA (high)
      Room beyond the crossings: 22.2 codes under the lowest, 62.4 codes over the highest
      The crossings and the allowances do NOT fit in the 128 codes:
        the low end leaves 4.27 uA below the lowest crossing against an allowance of 12 uA

                                                         tt  ss_cold   ss_hot  ff_cold   ff_hot       sf       fs
    pfb_ota
      crossing IADJ (uA)                               6.42     4.46    12.61     4.51    11.51     6.40     6.44
      crossing code                                    32.4     22.2     64.6     22.5     58.9     32.3     32.5
      trim code                                          32       21       62       22       58       32       32
      IADJ at the code (uA)                            6.35     4.23    12.12     4.42    11.35     6.35     6.35
      gain at 0 V (dB)                                105.2     93.3     91.5    102.6    100.7    107.1    103.0
      gain at +-0.25 V (dB)                           103.5     93.2     91.4    101.5     98.1    105.0    101.6
      gain at +-0.5 V (dB)                             98.9     94.2    106.3     98.3     92.0     99.9     97.7
      least gain over the swing (dB)                   98.9     93.2     91.4     98.3     92.0     99.9     97.7
      gain, short form (dB)                            84.1     82.5     76.9     86.5     81.2     84.2     83.9
      UGF at 0.5 pF (MHz)                             157.3    177.1    129.9    182.6    134.0    157.3    157.4
      phase margin at 0.5 pF (deg)                     74.3     74.3     73.7     75.3     74.6     73.9     74.7
      folding pole (MHz)                                556      622      439      689      484      542      572
      gm1 (uS)                                          782      889      647      906      659      783      781
      go2 at its bias (uS)                            36.47    31.72    47.95    32.56    46.34    36.49    36.48
      go of the copy at the code (uS)                  0.93     0.56     1.89     0.61     1.83     0.93     0.93
      IADJ/2 not copied (uA)                           0.10     0.19     0.29     0.29     0.29     0.10     0.10
      Cx: M1 drain (fF)                                14.1     15.1     15.3     12.9     13.1     12.5     15.5
      Cx: M2 drain (fF)                                63.8     64.0     70.8     58.5     64.5     67.5     59.9
      Cx: M3 gate-source (fF)                          60.7     66.4     56.3     64.6     54.5     60.7     60.7
      Cx: M3 source junction (fF)                      12.9     13.4     14.1     11.8     12.3     14.1     11.7
      Cx: IADJ/2 copy drains (fF)                      27.7     28.3     29.9     25.8     27.2     29.5     25.7
      Cx: IADJ/2 copy switches (fF)                     0.0      0.0      0.0      0.0      0.0      0.0      0.0
      Cx: M6 drain and gate (fF)                       12.6     12.9     12.8     12.8     12.6     12.5     12.7
      Cx: wiring (fF)                                   0.0      0.0      0.0      0.0      0.0      0.0      0.0
      Cx in all (fF)                                  191.9    200.1    199.2    186.4    184.2    196.8    186.3
      output in all (fF)                              764.0    768.7    763.1    765.6    759.8    763.6    764.3
      M0 input tail (mV)                                140      108      137      141      174      165      114
      M1 input pair (mV)                               1291     1178     1056     1509     1387     1265     1316
      M2 folding source (mV)                             69       82       48       85       53       69       69
      M3 at the top output (mV)                         283      115       79      481      447      283      283
      M4 at the bottom output (mV)                      330      354      293      357      298      330      330
      M5 lower sink (mV)                                124      149       85      152       90      124      123
      CMFB share of M5 (mV)                             165      184      134      187      138      165      165
      IADJ/2 copy (mV)                                  108      118       92      120       94      108      108
      DAC unit under T (mV)                             677      508      474      849      821      701      652
      sense tail, output at 0.720 V (mV)                124       80      128      124      174      150       98
      sense tail on VCM, output at 0.720 V (mV)         293      253      290      298      337      320      267
      sense tail, output at 1.220 V (mV)                510      470      507      515      554      537      483
      sense tail on VCM, output at 1.220 V (mV)         339      294      343      339      389      366      312
      VCM (V)                                         0.970    0.970    0.970    0.970    0.970    0.970    0.970
      total current (uA)                              330.4    328.3    336.2    328.5    335.4    330.4    330.4
    fc_ota
      gain at 0 V (dB)                                 63.4     65.3     58.1     66.3     59.8     63.4     63.4
      gain at +-0.25 V (dB)                            63.3     65.1     57.7     66.2     59.7     63.3     63.3
      gain at +-0.5 V (dB)                             62.8     63.6     55.0     66.0     59.4     62.8     62.8
      least gain over the swing (dB)                   62.8     63.6     55.0     66.0     59.4     62.8     62.8
      gain, short form (dB)                            62.6     64.4     57.2     65.5     59.0     62.6     62.6
      UGF at 0.5 pF (MHz)                             168.9    192.8    135.8    198.4    140.1    169.0    168.8
      phase margin at 0.5 pF (deg)                     77.5     77.0     77.8     77.9     78.5     77.2     77.8
      folding pole (MHz)                                706      785      560      871      620      691      723
      gm1 (uS)                                          902     1026      747     1046      761      903      901
      go2 at its bias (uS)                            42.25    36.75    55.51    37.72    53.66    42.26    42.25
      Cx: M1 drain (fF)                                16.0     17.1     17.3     14.7     14.8     14.2     17.6
      Cx: M2 drain (fF)                                74.1     74.3     82.2     67.9     74.9     78.3     69.6
      Cx: M3 gate-source (fF)                          69.9     76.4     64.8     74.4     62.7     69.9     69.9
      Cx: M3 source junction (fF)                      14.9     15.4     16.2     13.5     14.2     16.2     13.4
      Cx: wiring (fF)                                   0.0      0.0      0.0      0.0      0.0      0.0      0.0
      Cx in all (fF)                                  174.8    183.3    180.6    170.5    166.7    178.6    170.5
      output in all (fF)                              779.8    785.1    778.9    781.6    775.0    779.3    780.2
      M0 input tail (mV)                                138      107      136      140      172      164      113
      M1 input pair (mV)                               1291     1178     1057     1510     1387     1266     1317
      M2 folding source (mV)                             69       82       48       85       53       69       69
      M3 at the top output (mV)                         283      114       79      481      447      283      283
      M4 at the bottom output (mV)                      332      355      296      358      300      332      332
      M5 lower sink (mV)                                122      148       83      151       88      122      122
      CMFB share of M5 (mV)                             168      186      137      189      142      168      168
      sense tail, output at 0.720 V (mV)                124       80      128      124      174      150       98
      sense tail on VCM, output at 0.720 V (mV)         293      253      290      298      337      320      267
      sense tail, output at 1.220 V (mV)                510      470      507      515      554      537      483
      sense tail on VCM, output at 1.220 V (mV)         339      294      343      339      389      366      312
      VCM (V)                                         0.970    0.970    0.970    0.970    0.970    0.970    0.970
      total current (uA)                              331.2    331.2    331.2    331.2    331.2    331.2    331.2

    Headroom is VDS - VDSAT with the outputs at VCM +- 0.25 V (the swing ends).
    CMFB sense tails at ss_cold and ss_hot, VDS - VDSAT (mV):
      sense tail, output at 0.720 V (ss_cold)                        80
      sense tail on VCM, output at 0.720 V (ss_cold)                253
      sense tail, output at 0.750 V (ss_cold)                       102
      sense tail on VCM, output at 0.750 V (ss_cold)                255
      sense tail, output at 1.220 V (ss_cold)                       470
      sense tail on VCM, output at 1.220 V (ss_cold)                294
      sense tail, output at 1.250 V (ss_cold)                       494
      sense tail on VCM, output at 1.250 V (ss_cold)                299
      sense tail, output at 0.720 V (ss_hot)                        128
      sense tail on VCM, output at 0.720 V (ss_hot)                 290
      sense tail, output at 0.750 V (ss_hot)                        149
      sense tail on VCM, output at 0.750 V (ss_hot)                 292
      sense tail, output at 1.220 V (ss_hot)                        507
      sense tail on VCM, output at 1.220 V (ss_hot)                 343
      sense tail, output at 1.250 V (ss_hot)                        531
      sense tail on VCM, output at 1.250 V (ss_hot)                 348

    pfb_ota against the specification (signoff/ota.limits.toml), at the worst corner:
      supply_current    max 1000 uA: 336.2 at ss_hot, met
      dc_gain           min 70 dB: 91.5 at ss_hot, met
      gain_over_swing   min 70 dB: 91.4 at ss_hot, met
      dc_gain_stretch   min 90 dB: 91.4 at ss_hot, met (stretch)
      ugf               min 100 MHz: 129.9 at ss_hot, met
      phase_margin      min 60 deg: 73.7 at ss_hot, met
      trim_range        min 4 codes: 22.2 at ss_cold, met

    fc_ota against the specification (signoff/baseline.limits.toml), at the worst corner:
      supply_current    max 1000 uA: 331.2 at tt, met
      ugf               min 100 MHz: 135.8 at ss_hot, met
      phase_margin      min 60 deg: 77.0 at ss_cold, met
      dc_gain           min 70 dB: 58.1 at ss_hot, MISSED (stretch)
      gain_over_swing   min 70 dB: 55.0 at ss_hot, MISSED (stretch)

    fc_ota draws +0.23 % of the current of pfb_ota at tt.

At this first pass the 12 uA allowances of the spec do not fit below the lowest crossing. Our
crossings (4.5 uA at ss_cold to 12.6 uA at ss_hot) are far lower than the plan's study (20 to
58 uA), because M2 runs with real drain headroom and go2 is 32 to 48 uS rather than 116 to 148 uS.
The base therefore sits at one unit, and the nominal crossings keep 22 codes to the bottom of the
range and 62 to the top. The second pass of the trim ends replaces both allowances with measured
spreads.

Against the specification, the predictions meet every row that the sizing can predict at its worst
corner, the stretch row included (91.4 dB at ss_hot). For ``fc_ota`` the two gain rows, which are
stretch rows of the baseline, miss at 55 to 58 dB, as a folded cascode without the pair is
expected to. The Monte Carlo row and the unity-step and CM rows are not predicted here.

