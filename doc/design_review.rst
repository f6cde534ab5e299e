Design review table
===================

The plan was reviewed before design work, and a second reading of the plan and the specification
added one more case. This table keeps each finding with its failing case, the fix in the plan, and
what in the project now covers it. A row whose part is not built yet says so, and stays listed
under ``release:review:design_review`` in ``signoff/pending`` until a test or run covers it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The CMFB loop lies wholly inside the cell, so a bench cannot cut it and ``cm_pm_deg`` has no crossing.
     - high
     - CMFB senses its own pins SENSEP and SENSEN, and the CM probe sits between each output and its sense pin.
     - not built yet
   * - R2
     - A netlist that writes the finger width as ``w`` simulates a device nf times too narrow and fails LVS on size.
     - high
     - ``w`` is nf times the drawn finger width.
     - ``tests/test_netlist.py`` holds ``w/nf`` and ``l`` to the gates measured in the drawn GDS of every pair cell, and sign-off LVS matches sizes within 1 % on the five pair cells. ``tests/test_tables.py`` holds the tables' ID/W and gm/gds to a direct ngspice operating point of a device written as ``w=8 nf=4`` within 2 %, at one point of each table device.
   * - R3
     - The crossing placed at go1 + go2 + go6 sits 4 to 18 codes early, so ``settled_rhp`` can pass without a right-half-plane case.
     - high
     - The core places the crossing at the zero of the full denominator, and ``unity_step`` runs its own bisection.
     - not built yet
   * - R4
     - One level source in one feedback path drags the input common mode to 0.75 V and collapses the tail at ss_cold.
     - medium
     - Two sources of +V/2 and -V/2, and failing figures when the input common mode is 10 mV off VCM.
     - not built yet
   * - R5
     - Without gmbs in the cascodes the equation test misses by 1.8 dB on a clean copy.
     - medium
     - gm + gmbs for M3 and M4, and operating-point values from the same simulation.
     - not built yet
   * - R6
     - At gm/ID 7 the CMFB sense tails sit near 0 V at ss_cold and the CM loop collapses.
     - high
     - Split tails with degeneration, devices at gm/ID 15 to 20, refusal of a tail below VDSAT.
     - not built yet
   * - R7
     - go2 taken at 0.6 V instead of the real 0.18 V is four to seven times too small, and the trim cannot reach the crossing.
     - high
     - Every conductance comes from the tables at the bias point of each corner.
     - The tables hold gds from a VDS of 0.05 V at every corner, and ``tests/test_tables.py`` holds a pfet_01v8 lookup at a VSD of 0.175 V, ss, 125 C to a direct operating point. The sizing report's go2 per corner is not built yet.
   * - R8
     - The oversize fault is repaired by the DAC sizing or crashes the build, and the searches can wrap.
     - medium
     - Widen M6 after the DAC is sized, report instead of abort, never wrap codes.
     - not built yet
   * - R9
     - Cx without M3's own Cgs leaves the phase margin under 60 degrees.
     - medium
     - M6 at L of 2 um or less, Cx held at 0.30 pF, every capacitance on X in the sizing report.
     - not built yet
   * - R10
     - The datasheet was written before the sign-off run that it needs.
     - medium
     - LEF and symbol before sign-off, datasheet and Verilog-A parameters after it.
     - not built yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - After a supply ramp at ff_cold the outputs can settle together near 1.3 V. The differential loop still works, so ``overshoot_pct``, ``settled`` and ``settled_rhp`` pass while the chip's output common mode sits 0.3 V off VCM.
     - high
     - ``unity_step`` prints ``settled`` and ``settled_rhp`` as 0 unless the output common mode is within 10 mV of VCM after the ramp and after the step, at each code it tests.
     - not built yet. The case holds for the plan by reading its benches; nothing was simulated, because neither the CMFB nor ``unity_step`` exists. The rule stands in the reason of ``release:bench:unity_step``.
