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
   and ss_hot.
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
   own allowance, and puts the base in the middle of the bases that do. When nothing fits, the
   report says so and the sizing goes on, so that sign-off judges the result.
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

In ``make check-equations`` at commit a99c526 the code was 11. The simulation gave 68.508 dB and
the core 68.507 dB; a flipped gm6 would give 59.139 dB, 9.4 dB lower. The crossing was at code
29.28 in the simulation and 30.47 in the sizing's prediction from the tables, 1.2 codes apart.
The ``[[fault]]`` entry ``gm6_sign_flip`` flips the sign in ``core.cross_conductance`` and runs the
same test, which then misses by 9.4 dB.

``make bench-sizing`` times one whole sizing beside one ngspice operating point of the same core.
At commit a99c526 on this 8-core machine the sizing took 39.0 s and the operating point 5.9 s (most
of it the loading of the kit's models), a ratio of 6.6.

What the predictions leave out
------------------------------

The predictions are for the schematic with ideal bias voltages at their designed values. They
leave out the bias network, wiring, the CMFB's own poles and mismatch. The DM gain at a code is as
good as the tables near the crossing, where a 5 % error in go2 moves the crossing by about a code;
the equation test measures that distance at tt. The loop_gain bench will measure the rest.

The report of the default spec
------------------------------

``make size`` at commit 8ae9e6d on 2026-12-24 printed:

.. code-block:: text

    Sizing of pfb_ota and fc_ota from specs/pfb_ota.toml

    Devices (W and current per device; fc_ota where it differs)
      role       device           L um       fingers     W um     I uA   fc W um  fc I uA
      sense_tail nfet_01v8           1         7 x 2    14.00     8.00     14.00     8.00
      sense_load pfet_01v8           1        12 x 2    24.00    24.00     24.00    24.00
      m0         nfet_01v8           1        41 x 2    82.00    88.83     94.00   102.73
      m1         nfet_01v8         0.5         7 x 2    14.00    44.41     16.00    51.37
      m2         pfet_01v8         0.5        66 x 2   132.00    81.89    152.00    94.71
      m3         pfet_01v8        0.35        19 x 2    38.00    37.47     44.00    43.34
      m4         nfet_01v8           1        11 x 2    22.00    37.47     26.00    43.34
      m5         nfet_01v8           2        14 x 2    28.00    37.47     32.00    43.34
      m6         nfet_01v8           1         1 x 2     2.00     2.82         -        -
      sense      nfet_01v8_lvt       1         8 x 2    16.00     8.00     16.00     8.00
      copy       pfet_01v8         0.5         1 x 2     2.00     0.73         -        -
      dac        nfet_01v8           2         1 x 2     2.00     0.18         -        -
      M2 at gm/ID 14: the least whose VDSAT at ss_hot stays under 140 mV
      M3 at L = 0.35 um and gm/ID 14: the fastest that keeps gm/gds 20 at the top output at ss_hot
      CMFB sense at gm/ID 20: the most tail headroom with an output at 0.75 V
      M6 carries IADJ/2 (tt current shown) and is sized at its ss_hot crossing
      3 passes; converged within 3 %.

    Bias, VCM and trim
      VCM = 0.970 V, chosen in 0.95 to 1.1 V at ss_cold and ss_hot
      X sits 181 mV under VDD and Y 263 mV over VSS, held by the wide-swing bias
      IADJ = LSB x (1 + TRIM[6:0]), LSB = IBIAS / 55 = 0.1818 uA, 0.18 to 23.27 uA
      The IADJ/2 copy beside each M2 follows TRIM[6:3] in fingers of 0.727 uA, with 0 for the base; the rest, at most 0.64 uA, comes out of M3
      Trim ends: first pass, from the predicted crossings with allowances of 12 uA (low) and 12 uA (high)
      Room beyond the crossings: 21.1 codes under the lowest, 66.2 codes over the highest
      The crossings and the allowances do NOT fit in the 128 codes:
        the low end leaves 3.84 uA below the lowest crossing against an allowance of 12 uA

                                                         tt  ss_cold   ss_hot  ff_cold   ff_hot       sf       fs
    pfb_ota
      crossing IADJ (uA)                               5.72     4.02    11.22     4.07    10.31     5.71     5.74
      crossing code                                    30.5     21.1     60.7     21.4     55.7     30.4     30.6
      trim code                                          30       20       58       21       55       30       30
      IADJ at the code (uA)                            5.64     3.82    10.73     4.00    10.18     5.64     5.64
      gain at 0 V (dB)                                101.7     92.5     88.4    102.1    101.2    103.0    100.1
      gain at +-0.25 V (dB)                           100.7     92.4     88.3    101.3     98.5    101.8     99.2
      gain at +-0.5 V (dB)                             97.5     93.0     95.6     98.6     92.2     98.3     96.4
      least gain over the swing (dB)                   97.5     92.4     88.3     98.6     92.2     98.3     96.4
      gain, short form (dB)                            83.9     82.9     75.1     87.4     80.2     84.1     83.7
      UGF at 0.5 pF (MHz)                             156.3    176.8    129.7    183.9    135.3    156.3    156.3
      phase margin at 0.5 pF (deg)                     75.6     75.5     75.0     76.2     75.6     75.2     76.0
      folding pole (MHz)                                602      673      476      744      524      585      622
      gm1 (uS)                                          651      742      542      764      559      652      650
      go2 at its bias (uS)                            34.76    30.51    44.98    31.48    43.72    34.77    34.77
      go of the copy at the code (uS)                  0.75     0.47     2.05     0.49     1.77     0.75     0.75
      IADJ/2 not copied (uA)                           0.64     0.45     0.27     0.55     0.73     0.64     0.64
      Cx: M1 drain (fF)                                 6.6      7.0      7.1      6.0      6.1      5.8      7.3
      Cx: M2 drain (fF)                                67.1     67.4     74.3     61.6     67.7     71.0     62.9
      Cx: M3 gate-source (fF)                          57.8     63.2     53.6     61.5     51.9     57.8     57.8
      Cx: M3 source junction (fF)                      12.3     12.8     13.4     11.2     11.7     13.4     11.1
      Cx: IADJ/2 copy drains (fF)                      14.2     14.4     15.5     13.1     14.1     15.1     13.2
      Cx: IADJ/2 copy switches (fF)                     0.0      0.0      0.0      0.0      0.0      0.0      0.0
      Cx: M6 drain and gate (fF)                       12.6     12.9     12.7     12.7     12.5     12.4     12.7
      Cx: wiring (fF)                                   0.0      0.0      0.0      0.0      0.0      0.0      0.0
      Cx in all (fF)                                  170.5    177.6    176.6    166.2    164.0    175.5    165.0
      output in all (fF)                              642.8    645.6    643.6    642.2    640.0    642.2    643.2
      M0 input tail (mV)                                102       75       91      109      129      127       77
      M1 input pair (mV)                               1304     1191     1069     1523     1401     1279     1330
      M2 folding source (mV)                             72       85       52       88       56       72       72
      M3 at the top output (mV)                         282      114       78      481      446      282      282
      M4 at the bottom output (mV)                      337      359      301      362      305      337      336
      M5 lower sink (mV)                                122      147       82      150       87      122      121
      IADJ/2 copy (mV)                                   91      103       74      105       77       91       91
      DAC unit under T (mV)                             684      514      486      854      831      709      660
      sense tail, output at 0.720 V (mV)                123       78      128      122      174      149       96
      sense tail on VCM, output at 0.720 V (mV)         304      262      303      307      350      330      277
      sense tail, output at 1.220 V (mV)                521      478      520      524      567      548      494
      sense tail on VCM, output at 1.220 V (mV)         338      293      343      337      390      365      312
      VCM (V)                                         0.970    0.970    0.970    0.970    0.970    0.970    0.970
      total current (uA)                              291.4    289.6    296.5    289.8    296.0    291.4    291.4
    fc_ota
      gain at 0 V (dB)                                 62.5     64.5     57.1     65.5     58.9     62.4     62.5
      gain at +-0.25 V (dB)                            62.3     64.2     56.8     65.4     58.8     62.3     62.3
      gain at +-0.5 V (dB)                             61.9     62.7     54.0     65.2     58.5     61.9     61.9
      least gain over the swing (dB)                   61.9     62.7     54.0     65.2     58.5     61.9     61.9
      gain, short form (dB)                            61.7     63.7     56.2     64.8     58.1     61.7     61.7
      UGF at 0.5 pF (MHz)                             167.9    192.6    135.6    200.1    141.6    168.1    167.8
      phase margin at 0.5 pF (deg)                     77.7     77.2     78.0     78.0     78.5     77.4     78.1
      folding pole (MHz)                                715      797      568      882      627      695      739
      gm1 (uS)                                          750      856      625      880      644      751      749
      go2 at its bias (uS)                            40.29    35.35    52.19    36.46    50.71    40.31    40.30
      Cx: M1 drain (fF)                                 7.5      8.1      8.2      6.9      7.0      6.7      8.3
      Cx: M2 drain (fF)                                77.3     77.7     85.6     71.0     78.0     81.8     72.5
      Cx: M3 gate-source (fF)                          66.9     73.1     62.1     71.2     60.1     66.9     67.0
      Cx: M3 source junction (fF)                      14.2     14.8     15.5     12.9     13.6     15.5     12.8
      Cx: wiring (fF)                                   0.0      0.0      0.0      0.0      0.0      0.0      0.0
      Cx in all (fF)                                  166.0    173.7    171.3    162.0    158.6    170.9    160.6
      output in all (fF)                              652.9    656.2    653.9    652.2    649.7    652.2    653.4
      M0 input tail (mV)                                101       74       90      108      127      126       75
      M1 input pair (mV)                               1304     1192     1070     1523     1401     1279     1330
      M2 folding source (mV)                             72       85       52       88       56       72       72
      M3 at the top output (mV)                         282      114       78      481      446      283      282
      M4 at the bottom output (mV)                      338      360      303      363      307      338      337
      M5 lower sink (mV)                                121      147       81      150       86      121      121
      sense tail, output at 0.720 V (mV)                123       78      128      122      174      149       96
      sense tail on VCM, output at 0.720 V (mV)         304      262      303      307      350      330      277
      sense tail, output at 1.220 V (mV)                521      478      520      524      567      548      494
      sense tail on VCM, output at 1.220 V (mV)         338      293      343      337      390      365      312
      VCM (V)                                         0.970    0.970    0.970    0.970    0.970    0.970    0.970
      total current (uA)                              291.4    291.4    291.4    291.4    291.4    291.4    291.4

    Headroom is VDS - VDSAT with the outputs at VCM +- 0.25 V (the swing ends).
    CMFB sense tails at ss_cold and ss_hot, VDS - VDSAT (mV):
      sense tail, output at 0.720 V (ss_cold)                        78
      sense tail on VCM, output at 0.720 V (ss_cold)                262
      sense tail, output at 0.750 V (ss_cold)                       101
      sense tail on VCM, output at 0.750 V (ss_cold)                263
      sense tail, output at 1.220 V (ss_cold)                       478
      sense tail on VCM, output at 1.220 V (ss_cold)                293
      sense tail, output at 1.250 V (ss_cold)                       503
      sense tail on VCM, output at 1.250 V (ss_cold)                295
      sense tail, output at 0.720 V (ss_hot)                        128
      sense tail on VCM, output at 0.720 V (ss_hot)                 303
      sense tail, output at 0.750 V (ss_hot)                        150
      sense tail on VCM, output at 0.750 V (ss_hot)                 305
      sense tail, output at 1.220 V (ss_hot)                        520
      sense tail on VCM, output at 1.220 V (ss_hot)                 343
      sense tail, output at 1.250 V (ss_hot)                        545
      sense tail on VCM, output at 1.250 V (ss_hot)                 347

    pfb_ota against the specification (signoff/ota.limits.toml), at the worst corner:
      supply_current    max 1000 uA: 296.5 at ss_hot, met
      dc_gain           min 70 dB: 88.4 at ss_hot, met
      gain_over_swing   min 70 dB: 88.3 at ss_hot, met
      dc_gain_stretch   min 90 dB: 88.3 at ss_hot, MISSED (stretch)
      ugf               min 100 MHz: 129.7 at ss_hot, met
      phase_margin      min 60 deg: 75.0 at ss_hot, met
      trim_range        min 4 codes: 21.1 at ss_cold, met

    fc_ota against the specification (signoff/baseline.limits.toml), at the worst corner:
      supply_current    max 1000 uA: 291.4 at tt, met
      ugf               min 100 MHz: 135.6 at ss_hot, met
      phase_margin      min 60 deg: 77.2 at ss_cold, met
      dc_gain           min 70 dB: 57.1 at ss_hot, MISSED (stretch)
      gain_over_swing   min 70 dB: 54.0 at ss_hot, MISSED (stretch)

    fc_ota draws +0.00 % of the current of pfb_ota at tt.

At this first pass the 12 uA allowances of the spec do not fit below the lowest crossing. Our
crossings (4.0 uA at ss_cold to 11.2 uA at ss_hot) are far lower than the plan's study (20 to
58 uA), because M2 runs with real drain headroom and go2 is 30 to 45 uS rather than 116 to 148 uS.
The base therefore sits at one unit, and the nominal crossings keep 21 codes to the bottom of the
range and 66 to the top. The second pass of the trim ends replaces both allowances with measured
spreads.

Against the specification, the predictions meet every row that the sizing can predict at its worst
corner. The stretch row misses at ss_hot (88.3 dB against 90 dB), where the code just below the
crossing is held back by the +-0.5 V level. For ``fc_ota`` the two gain rows, which are stretch
rows of the baseline, miss at 54 to 57 dB, as a folded cascode without the pair is expected to.
The Monte Carlo row and the unity-step and CM rows are not predicted here.

