Sign-off benches
================

``benches/loop_gain.sp`` measures the differential and the common-mode loop gain of ``pfb_ota`` in
unity feedback, finds the trim code by itself, and prints the figures that sign-off judges.
``benches/loop_gain_fc.sp`` does the same for the baseline ``fc_ota``, which has no trim.
``signoff run signoff/ota.toml`` runs the first at every corner of the specification and at the
Monte Carlo samples, and ``signoff run signoff/baseline.toml`` runs the second at every corner.
Two more benches of ``pfb_ota`` run at every corner of the first: ``benches/trim_sweep.sp`` reads
the whole trim range, and ``benches/unity_step.sp`` steps the amplifier in unity feedback after
power-up. ``benches/trim_search.sp`` finds the crossing of each mismatch sample at the end corners
for the project's row ``mc_trim_margin``.

The test circuit
----------------

The amplifier sits in unity feedback with each output returned to the opposite input, so ``outp``
drives ``inn`` and ``outn`` drives ``inp``. Each output carries its ``{cload}`` and the block is fed
from ``{vdd}``, with VCM and IBIAS from ideal sources.

Every loop is broken by two probes in the style of Tian (M. Tian, V. Visvanathan, J. Hantgan and
K. Kundert, "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001), a
zero-volt source in series with the loop and a zero-amp current source into the node beside it.
The bench runs one AC analysis with the voltage sources driven and one with the current sources
driven, and combines the voltages and currents of the two runs into the loop gain T. The loop is
never opened at DC, and the operating point is that of the closed loop.

.. list-table::
   :header-rows: 1

   * - probe
     - placed
     - driven
   * - ``vdp``, ``idp``
     - in the feedback path from ``outp`` towards ``inn``
     - +1 for the differential loop
   * - ``vdn``, ``idn``
     - in the feedback path from ``outn`` towards ``inp``
     - -1 for the differential loop
   * - ``vcp``, ``icp``
     - between ``outp`` and its CMFB sense pin ``sensep``
     - +1 for the common-mode loop
   * - ``vcn``, ``icn``
     - between ``outn`` and its CMFB sense pin ``sensen``
     - +1 for the common-mode loop

The differential probes are driven in anti-phase and see the differential loop with the CM loop
left alone. The common-mode probes break the CM loop only where the CMFB senses the outputs, and
the differential feedback path stays closed while the CM loop is measured.

Two level sources set the differential output. ``vlp`` sits in the feedback path of ``outp`` at
half the level and ``vln`` in that of ``outn`` at minus half the level. With high gain the two
inputs settle equal, so ``outp - outn`` settles at the level. The five levels are -0.5, -0.25, 0,
+0.25 and +0.5 V, which span the 1 V peak-to-peak swing of the specification.

The seven trim pins ``tr6`` to ``tr0`` are driven from sources at 0 or VDD, one bit of the code
each, and the bench sets a new code between two analyses.

One read
--------

A read is one code at one level. The bench sets both, finds the operating point, and notes the
input common mode against VCM (``icm_off``, in V) and the supply current. It then runs the four
AC analyses at 1 Hz and keeps the real part of each loop gain (``t_dm`` and ``t_cm``, in V/V).
Every read is echoed into the log as::

    read code = C level = L t_dm = T t_cm = X icm_off = Y

A positive ``t_dm`` means that the dominant pole is in the left half-plane. Past the crossing the
1 Hz loop gain changes sign, which is what the search looks for. Note that ``t_dm`` grows without
bound just below the crossing, so the gain in dB is not a smooth function of the code there.

The trim search
---------------

The search runs at 0 V in two phases.

1. **Bisection.** Code 0 is read first. If its ``t_dm`` is not positive, no code can keep the pole
   in the left half-plane and the search stops. Code 127 is read next, and if it is still positive
   the crossing lies above the range and the candidates start at 127. Otherwise the bench halves
   the interval between the highest positive and the lowest negative code, seven times, until the
   two are adjacent. The highest positive code is the top of the candidates. This takes at most
   nine reads (``bisection_reads``).
2. **Candidates.** From the top code down (never below code 0), each code is read at the five
   levels, from -0.5 V up. A candidate qualifies when ``t_dm`` is positive at every level. The
   bench stops once four codes have qualified or once it has read ``reach`` codes (20). Of the
   qualifying codes it keeps the one with the highest least gain over the levels. This is the
   rule that the sizing uses for its predictions (Sizing, section "How the sizing works", step 9).
   The bench prints how many codes it read (``candidate_codes``) and how many qualified
   (``qualified_codes``).

Where the top four codes qualify, the search takes 29 reads, as it did when the bench read four
codes and no more. A whole search takes at most 9 + 5 x 20 = 109 reads. The level-0 read of the
top code is repeated in the second phase, and the log shows that line twice.

The reach comes from the widest spread of the crossing over the swing that has been measured. At
the highest trim crossing of the corner crossings (fs, 1.62 V, -40 C, low resistors and
capacitors), ``trim_search`` at the five levels on seeds 101 to 130 and on the five seeds of the
bench case of that crossing put the crossing at an end of the swing up to 10.34 codes under the one
at 0 V (seed 1065, +0.5 V); the next widest were 7.23 and 7.14 codes, and the mean was 2.05 codes.
That was a study run at commit b879f86 and not kept as a runner. At tt the greatest of 100 samples
was 1.236 uA, 2.97 codes (Sizing, "The second pass of the trim ends"). The top code lies up to one
code under the 0 V crossing, so four qualifying codes under a spread of 10.3 codes lie at most
about 15 codes down; 20 leaves five codes of room. A die whose four qualifying codes would lie
deeper keeps the ones within the reach, and a die with none keeps no code.

When no candidate qualifies, the bench prints ``trim_code = -1`` and both gains as 0. This happens
when the crossing at the highest or lowest level sits further below the crossing at 0 V than the
reach, and the schematic report names the levels at which each candidate crossed.

Validity
--------

Every read must be a read of the amplifier we mean to trim. The bench requires at each read that
the input common mode is within 10 mV of VCM and that the CM loop gain at 1 Hz is at least 20 dB
(``t_cm`` of 10 or more). A read that misses either stops the search at once, because a circuit
whose CMFB has lost hold says nothing about the crossing. After the search the bench reads the
input common mode again at the kept code (code 0 when none was kept) at all five levels, with the
same rule.

Any miss sets ``search_valid = 0``, and then ``gain_db``, ``gain_min_db``, ``ugf_mhz``, ``pm_deg``
and ``cm_pm_deg`` are printed as 0, so every row that uses them fails. ``trim_code``,
``cm_gain_db``, ``idd_ua`` and the offsets of the final sweep are still printed as measured, which
helps to find out what went wrong.

The full sweep
--------------

At the kept code and 0 V the bench runs both loops from 1 Hz to 10 GHz at 20 points per decade.
The UGF is where the magnitude of T falls through 0 dB, and the phase margin is 180 degrees plus
the phase of T there. The differential magnitude and phase are written to ``loop_dm.txt`` in the
run folder, in four columns: frequency, ``dm_db``, frequency again and ``dm_phase`` (degrees).

The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - ``input_cm_off_mv_K``
     - mV
     - input common mode minus VCM at level K (K = 0 to 4 for -0.5 to +0.5 V) in the final sweep
   * - ``tail_vds_mv_K``
     - mV
     - voltage of the input pair's tail node at level K
   * - ``trim_code``
     - code
     - kept code, or -1 when no candidate qualified
   * - ``gain_db``
     - dB
     - differential loop gain at 1 Hz and 0 V, at the kept code
   * - ``gain_min_db``
     - dB
     - least differential loop gain at 1 Hz over the five levels, at the kept code
   * - ``ugf_mhz``
     - MHz
     - unity-gain frequency of the differential loop
   * - ``pm_deg``
     - deg
     - phase margin of the differential loop
   * - ``cm_pm_deg``
     - deg
     - phase margin of the common-mode loop
   * - ``cm_gain_db``
     - dB
     - common-mode loop gain at 1 Hz
   * - ``cm_ugf_mhz``
     - MHz
     - unity-gain frequency of the common-mode loop
   * - ``idd_ua``
     - uA
     - current drawn from VDD at 0 V, the 10 uA of IBIAS included
   * - ``fom``
     - MHz pF/mA
     - UGF times the load on one output, over the supply current
   * - ``bisection_reads``, ``candidate_codes``, ``qualified_codes``, ``levels``, ``reads``
     -
     - counts of the search: bisection reads, codes read at the five levels, codes of those that
       qualified, levels, and all reads
   * - ``search_valid``
     -
     - 1 when every read and the final sweep passed the validity rules

Sign-off takes ``idd_ua`` for ``supply_current``, ``gain_db`` for ``dc_gain``, ``gain_min_db`` for
``gain_over_swing`` and its stretch row, ``ugf_mhz`` for ``ugf``, ``pm_deg`` for ``phase_margin``
and ``cm_pm_deg`` for ``cm_phase_margin``.

The baseline bench
------------------

``loop_gain_fc.sp`` has the same probes, level sources and full sweep, but no trim pins and no
search. It reads the five levels once each with the same two validity rules. A miss does not stop
the reads here, since nothing is steered by them, but it still prints the failing figures.
``gain_db`` and ``gain_min_db`` are printed when ``t_dm`` is positive at every level and as 0
otherwise. The bench prints the same figures as ``loop_gain`` except ``trim_code``,
``bisection_reads``, ``candidate_codes`` and ``qualified_codes``.

The Monte Carlo row
-------------------

The ``mc_trimmed_gain`` row runs ``loop_gain`` at tt with the kit's mismatch models switched on,
once per sample, each sample with its own seed. Each sample runs its own search, and the row
judges the gain after trim. Every sample must meet the limit with its ``gain_min_db``, and a sample
with failing figures prints 0 dB and fails the row.

The kept codes of the samples show how far mismatch moves the crossing. The schematic report
(written by ``python3 runs/schematic.py``) lists every sample with its seed, three sigma of the
kept code in codes and in uA against the allowances of the sizing pass that placed the trim ends,
and the spread of the input common-mode offset.

The specification samples only tt, where the crossing lies far from either end. The project's own
row ``mc_trim_margin`` in ``signoff/ota.toml`` samples the corners where the crossing lies lowest
and highest, ss_cold, ff_cold, ss_hot and ff_hot, and two crossings of our own (see the corner
crossings below), with 30 seeds each, and wants every sample's ``trim_search.margin_codes`` at 4
codes or more. The schematic report gives its least margin and
three sigma of the crossing per corner.

Runs of our own
---------------

``suction_gain.benches.run`` runs a bench outside sign-off at one corner of the specification,
with the kit's models, in a folder of its own (with ``ngbehavior=hsa`` set there). It returns the
printed figures and the log:

.. code-block:: python

    from suction_gain import benches

    figures, log = benches.run("benches/loop_gain.sp", ["build/netlist/pfb_ota.spice"],
                               "ss_hot", "build/try/ss_hot")
    print(figures["trim_code"], figures["gain_min_db"], figures["search_valid"])

``benches.run`` loads the kit's model files as sign-off does, with the corner's resistors and
capacitors (high at ss_cold and ss_hot, low at ff_cold and ff_hot), so our own run at a corner
keeps the code and prints the figures of sign-off's run there. The resistor corner matters here,
because the cascode gate generators hang on poly resistors. At ss, 1.62 V, 125 C ``trim_search``
put the crossing at code 21.3 with high resistors, 34.1 with typical and 89.8 with low ones when
the resistor carried all of VSD of M2 (``runs/crossings.md`` at commit b55b0b9), and at 22.2, 25.6
and 30.6 since the M3 gate diode runs five times denser than M3 (``runs/crossings.md`` at commit
facab9d). On the DAC of IBIAS / 36 the three lie at 19.2, 22.1 and 26.5 (commit e54cf8f).

With ``seed=N`` the run is one mismatch sample: the kit's mismatch models are switched on and the
deck fixes its draw with ``.option seed=N``. The same seed gives the die of sign-off's sample N. On
the first-pass netlist, ``loop_gain`` with seed 14 printed ``trim_code = -1`` as sign-off's sample
14 did, and ``trim_search`` with seed 1 found the crossing at 23.66 both in our run and with the
header of sign-off's deck.

A run takes about a minute. To see why a corner kept its code, read the ``read`` lines of its log
in order. The bisection reads are all at level 0, and each group of five that follows is one
candidate, from -0.5 to +0.5 V.

Corner crossings
----------------

The specification ties each process corner to one supply, one temperature and one resistor and
capacitor corner, but a die can see any combination within its ranges. ``python3 runs/crossings.py``
(``make crossings``, outside CI) runs ``loop_gain``, ``trim_search`` and ``unity_step`` on
``pfb_ota`` and ``loop_gain_fc`` on ``fc_ota`` at 60 crossings: every process at 1.62 V and
1.98 V, at -40 C and 125 C, with low, typical and high passives, less the four end corners of the
specification, and tt at 1.80 V with low and high passives at both temperature ends. The
specification's seven corners run beside them, and the report compares our ``loop_gain`` there
with the values of the last ``signoff run signoff/ota.toml``, which must be on the same netlist.
Each run has its own folder under ``build/crossings`` and one ngspice thread. ``trim_search``
then runs on seeds 101 to 130 at every point, about 2,000 runs of 9 s each, so that the least
margin over mismatch and three sigma of the crossing are known everywhere, not only at the
extremes. ``--resume`` reuses every run whose deck is unchanged and whose netlist was not
rebuilt.

The report, ``runs/crossings.md``, gives every figure per point, the worst point of each row of
both configurations, the sampled spreads and where the crossings reach against the design spec's
trim ends. The CSV beside it holds every run. ``trim_search`` stands in for ``trim_sweep`` there,
because it reads the same crossing in about a fifteenth of the time (9 s against 135 s for
``trim_sweep`` at ff_cold, one ngspice thread each, at commit e54cf8f).

The first run (commit b55b0b9) met every row on the nominal die but found the crossing at code
89.8 at ss, 1.62 V, 125 C with low resistors, four times the current of ss_hot, and mismatch
samples there lay up to 10 codes past the top code. The cause was M2's drain headroom, which hung
on the poly resistor of the M3 gate generator and lost 27 mV at the low resistor corner, so go2
rose steeply and with it the crossing and its spread. The netlist notes describe the mend. After
it, and with the trim ends placed again from the crossings (commit e54cf8f, LSB IBIAS / 36), the
nominal crossings lie between code 14.1 (sf, 1.98 V, -40 C, high resistors) and 29.6 (fs, 1.62 V,
-40 C, low resistors), every row is met at every point, and the least sampled margin is 10.4 codes
(sf, 1.98 V, -40 C, high resistors, seed 119). Seed 119 gives the lowest crossing at all 67
points. The stretch row of 90 dB is missed at 19 of the 67 points, least 85.6 dB at ss_hot. Two of
the crossings stand as corners of our own in ``signoff/ota.toml``, with ``mc_trim_margin`` sampled
there in CI.

Trim sweep
----------

``benches/trim_sweep.sp`` reads the 1 Hz loop gain of ``pfb_ota`` at every code from 0 to 127 at
0 V output, so we can see the whole trim range at once and judge how far the crossing sits from
either end. It uses the probes, level sources and trim pins of ``loop_gain``. Each code takes one
operating point and two pairs of AC analyses, one pair with the differential probes driven in
anti-phase and one with the common-mode probes in phase, as in ``loop_gain``. The first version
drove all four probes in one pair of runs and took the differential loop from the difference of
the outputs and the CM loop from their sum. That holds only while the two halves are equal: on a
mismatch sample the CM loop leaked into the differential figure and moved the crossing, by 3.2
codes at tt for seed 1 (26.90 against 23.66) and by 13.8 codes for seed 14 (42.46 against 28.63),
where ``trim_search`` and the bisection of ``loop_gain`` agree with each other. With separate runs
``trim_sweep`` gives 23.66 and 28.63 for the two seeds, and the nominal crossing at tt is 26.31
either way (our runs of both benches through ``suction_gain.benches.run``, before the change at
commit de0bee3 and after it). Every code is echoed as a point::

    point code = C gain = G pole_hz = P t_cm = X icm_off_mv = Y

``gain`` is the real part of the differential loop gain T at 1 Hz. ``pole_hz`` is the dominant
pole, taken from T at 1 Hz as if it had a single pole (minus the real part over the imaginary part).
Going up in code, the gain rises, passes through infinity at the crossing and comes back negative,
while the pole falls through 0 Hz and is negative in the right half-plane.

The bench looks for the first code with a positive gain whose next code is negative. T runs off to
infinity between the two, but 1/T passes smoothly through zero, so the crossing is placed where the
straight line through 1/T at the two codes crosses zero. At tt in the sign-off run of the results
below, for example, code 20 reads T = 95236 and code 21 reads T = -94818, which puts the crossing
at 20.50. ``margin_codes`` is the
distance from the crossing to the nearer end of the range, the lesser of ``crossing_code`` and
127 - ``crossing_code``.

When the gain does not change sign inside the range, the crossing is extrapolated along the slope
of 1/T at the end where it would lie (codes 126 and 127 when code 127 is still positive, codes 0
and 1 when code 0 is already negative). ``margin_codes`` is then minus the distance past that end,
so a crossing 3 codes above code 127 gives -3. When the slope points away from the range there is
no crossing to extrapolate to, and ``margin_codes`` is printed as -128.

Every code must pass the validity rules of ``loop_gain`` (input common mode within 10 mV of VCM and
``t_cm`` of 10 or more). The sweep does not stop at a miss, since nothing is steered by the reads,
but any miss sets ``sweep_valid = 0`` and ``margin_codes = -128``, so ``trim_range`` fails.
``points`` counts the codes read and is 128 in a complete run. The schematic report refuses a log
whose point lines do not add up to it.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - ``crossing_code``
     - code
     - interpolated right-half-plane crossing at 0 V, or the extrapolated one past an end
   * - ``margin_codes``
     - codes
     - distance from the crossing to the nearer end, negative past an end, -128 when invalid
   * - ``points``
     -
     - codes read
   * - ``sweep_valid``
     -
     - 1 when every code passed the validity rules

Sign-off takes ``margin_codes`` for ``trim_range``.

.. figure:: img/trim_sweep.png

   Signed 1 Hz differential gain in dB (negative in the right half-plane) and the dominant pole of
   ``pfb_ota`` against the trim code at 0 V, at tt, ss_hot and ff_cold, with the crossing of each
   corner dotted. Drawn by ``PYTHONPATH=src python3 doc/plot_benches.py``
   (``benches/trim_sweep.sp`` at tt, ss_hot and ff_cold) at commit b89d359.

Near the crossing the gain in dB jumps from a large positive to a large negative value within one
code, so read the crossing from the dotted line and not from the peak of the curve. The pole axis is
logarithmic away from zero and linear within 1 kHz of it, so the pole can be followed through zero.

Unity step
----------

``benches/unity_step.sp`` powers ``pfb_ota`` up in unity feedback and applies a 100 mV
differential step, once at the highest code below its crossing and once at a code past it. The
first shows that the trimmed amplifier settles, and the second that a code past the crossing,
where the 1 Hz loop gain has turned negative, still gives a stable closed loop. The circuit is that
of ``loop_gain``, and the two level sources carry the step.

IBIAS comes from a behavioral source that gives its 10 uA only while the pin sits below VDD. An
ideal source drives the pin to kilovolts at the first time point of the ramp, while the reference
cascode is still off, and the bias never recovers. At 0.5 V under VDD the source is within 1e-4
of the ideal one.

The bench runs in three steps.

1. **Bisection.** The bench finds the crossing by itself with the bisection of ``loop_gain`` at
   0 V, the same validity rules at each read, and at most 9 reads (``bisection_reads``). A miss
   stops the search. The highest code with a positive ``t_dm`` becomes ``code_below``, and
   ``code_above`` is ``code_below`` + 4 (held at 127). ``crossing_code`` is interpolated on 1/T
   between the last two codes, as in ``trim_sweep``. When code 127 is still positive, both codes
   are 127 and ``crossing_code`` stays at -1.
2. **Sign past the crossing.** One more read at ``code_above`` gives ``sign_above``, which is -1
   when ``t_dm`` is negative there and +1 otherwise. ``reads`` counts every read, 10 in a normal
   run.
3. **Transients.** Each code gets one transient to 7 us at a 5 ns step (``transients`` counts
   them, 2 in a normal run). VDD and the trim pins ramp together from 0 V over the first 1 us. They
   are set to 0 V dc and ramped by PWL, because the operating point of a transient takes the dc
   value of a source and not its value at time 0. At 5 us the level sources step the differential
   output by 100 mV with 0.1 ns edges. An idle pulse train on a spare node holds the time step at
   100 ps for 30 ns after the step. Without it, tt overshoots 4.2 % against a converged 1.5 %, and a
   100 ps step over the whole run costs minutes per code.

Every transient is echoed as a step line::

    step code = C overshoot = O settled = S cm_ramp_mv = R cm_step_mv = M

The output common mode is taken against VCM twice, as the average from 4.8 to 4.99 us (after the
ramp) and over the last 100 ns (after the step). The overshoot is the peak of the differential
output after the step minus its final value, in percent of the 100 mV step. The step has arrived
when the final value lies within 1 % of 100 mV above the value before the step. It has settled when
it has arrived and the output stays within 0.1 % of the step (0.1 mV) around its final value from
1 us after the step to the end of the run.

The printed figures follow these rules:

* A transient that stops before 7 us counts as neither arrived nor settled, and its common-mode
  figures are printed as 1000 mV. A step that has not arrived prints an overshoot of 1000 %.
* ``settled_rhp`` is 0 when ``sign_above`` is +1, because ``code_above`` is then not past the
  crossing and the row would prove nothing.
* ``settled`` and ``settled_rhp`` are both 0 when any of the four common-mode figures is more than
  10 mV from VCM. A step that settles while the CMFB has lost its hold was not taken on the circuit
  we mean to sign off.
* When code 0 is already past the crossing or a read missed the validity rules, both overshoots
  are printed as 1000 %, both settled flags as 0 and ``crossing_code`` as -1.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - ``crossing_code``
     - code
     - interpolated crossing of the bisection, or -1 when none was found
   * - ``code_below``, ``code_above``
     - code
     - the two codes stepped
   * - ``sign_above``
     -
     - sign of ``t_dm`` at ``code_above``
   * - ``overshoot_pct``, ``overshoot_rhp_pct``
     - %
     - overshoot of the step at ``code_below`` and at ``code_above``
   * - ``settled``, ``settled_rhp``
     -
     - 1 when the step settled at ``code_below`` and at ``code_above``, after the rules above
   * - ``cm_after_ramp_below_mv``, ``cm_after_step_below_mv``
     - mV
     - output common mode minus VCM after the ramp and after the step at ``code_below``
   * - ``cm_after_ramp_above_mv``, ``cm_after_step_above_mv``
     - mV
     - the same at ``code_above``
   * - ``bisection_reads``, ``reads``, ``transients``
     -
     - counts of the run
   * - ``search_valid``
     -
     - 1 when every read passed the validity rules

Sign-off takes ``overshoot_pct`` for ``unity_overshoot``, ``settled`` for ``unity_settles`` and
``settled_rhp`` for ``unity_settles_rhp``. ``overshoot_rhp_pct`` is printed but not judged.

To read a run, compare its ``crossing_code`` with that of ``trim_sweep`` at the same corner. Both
interpolate between the same two codes when the gain changes sign only once. We hold the two within
1 code at tt and ss_hot, and the schematic report prints whether they are. ``code_below`` is the top code of the ``loop_gain``
search, so it equals the kept code of ``loop_gain`` unless that bench kept a lower candidate for
its gain over the swing. ``unity_step`` does not take the candidate rule: it steps at the top code
of its bisection, so the rule's reach does not change it.

Trim search
-----------

``benches/trim_search.sp`` finds the crossing of one die with the fewest reads, for the project's
row ``mc_trim_margin``, which runs it on 30 mismatch samples at each of four corners. It is the
bisection of ``unity_step`` without the transients. Each read is one operating point and two pairs
of 1 Hz AC analyses (differential, then common-mode), and is echoed as::

    search code = C t_dm = T inv_dm = I t_cm = X icm_off = Y

``inv_dm`` is the real part of 1/T. For a single pole it equals 1/T at DC whatever the pole, so the
interpolation does not lean on the pole lying far above 1 Hz. The search reads codes 0 and 127 and
then halves the bracket until two neighbouring codes remain, 9 reads at most, and places
``crossing_code`` where the line through 1/T at those two codes crosses zero. When codes 0 and 127
read the same sign, one more read beside that end gives the slope of 1/T, and the crossing is
extrapolated past the end as in ``trim_sweep``, with a negative ``margin_codes``. A read that misses
the validity rules of ``loop_gain`` stops the search and prints ``margin_codes = -128``.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - ``crossing_code``
     - code
     - interpolated crossing at the output level, or the extrapolated one past an end
   * - ``margin_codes``
     - codes
     - distance from the crossing to the nearer end, negative past an end, -128 when invalid
   * - ``reads``
     -
     - reads of the run, at most 9
   * - ``search_valid``
     -
     - 1 when every read passed the validity rules

The deck has a parameter ``level`` (0 V in sign-off) that sets the two level sources, so the
characterisation of the trim ends can read the crossing at the ends of the swing too. On the same
netlist the search and ``trim_sweep`` place the crossing within 0.05 codes of each other, which
``tests/test_bench_cases.py`` holds for the crossing moved near and past the top end, for M6 four
times weaker and for one mismatch sample.

DAC sweep
---------

``benches/dac_sweep.sp`` reads the trim DAC ``pfb_trim`` on its own, without the core. The searches
of ``loop_gain``, ``unity_step`` and ``trim_search`` bisect over TRIM and take IADJ to rise with the
code, so a DAC that steps down at one code can send a bisection to the wrong side of the crossing.
The project's row ``dac_monotonic`` therefore holds the least step between neighbouring codes at 0
or more at every corner of ``signoff/ota.toml``, and ``dac_monotonic_mc`` does the same for 30
mismatch samples at tt. Both rows name ``pfb_trim`` as their cell.

The bench biases the DAC as the amplifier does, with an instance of ``pfb_bias`` fed from IBIAS =
10 uA and VCM = 0.965 V. A source holds ``t`` at 0.746 V, which is ``v(xdut.t)`` in an operating
point of ``build/netlist/pfb_ota.spice`` in unity feedback at tt and at its trim code 24. In the
amplifier ``t`` falls from 0.897 V at code 0 to 0.585 V at code 127, but the DAC sinks through a
cascode on ``vbn``, so holding ``t`` at either end instead moves the LSB by under 0.1 % at tt. On the
first-pass DAC (commit d462e08) the bench and the amplifier both read 10.4929 uA at code 24. The copy's gate lines ``gq2`` to ``gq6``
are left open, because in the core they drive only the gates of ``qa`` and ``qb``.

One control loop sets each code on the seven trim sources, runs an operating point and takes IADJ
as the current out of ``t`` into the DAC. Every code is echoed as::

    dac code = C iadj_ua = X

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - ``lsb_ua``
     - uA
     - slope of the line through the ends, (I127 - I0) / 127
   * - ``least_step_lsb``
     - LSB
     - least step between neighbouring codes
   * - ``worst_code``
     - code
     - the code where that step starts
   * - ``deviation_lsb``
     - LSB
     - largest distance of any code from the line through the ends, either side
   * - ``points``
     -
     - codes read, 128
   * - ``sweep_valid``
     -
     - 1 when I127 lies above I0

When I127 does not lie above I0 there is no LSB to count in, and the bench prints
``least_step_lsb = -128``, ``worst_code = -1``, ``deviation_lsb = 128`` and ``sweep_valid = 0``.

Each DAC unit is one finger of the reference ``md_ref`` (24 fingers, 10 uA), so a unit is 0.417 uA
and bit k carries 2^k units. ``tests/test_dac_sweep.py`` holds every bit of the tt schematic within
15 % of that figure, and checks the deck's arithmetic on stand-ins with a known IADJ.

Sign-off judges both rows on Magic's extraction of ``pfb_trim`` and ``pfb_bias``. The table gives
the nine corners of ``signoff/ota.toml`` from ``signoff sim signoff/ota.toml dac_sweep`` on the
layout and with ``--schematic``, both at commit e33b09e, with the code where the least step starts
in parentheses.

.. list-table::
   :header-rows: 1

   * - corner
     - ``lsb_ua``
     - least step (LSB), layout
     - deviation (LSB), layout
     - least step (LSB), schematic
     - deviation (LSB), schematic
   * - tt
     - 0.4165
     - 0.993 (119)
     - 0.244
     - 0.993 (119)
     - 0.244
   * - ss_cold
     - 0.4156
     - 0.994 (119)
     - 0.228
     - 0.956 (126)
     - 0.325
   * - ss_hot
     - 0.4165
     - 0.992 (119)
     - 0.244
     - 0.967 (126)
     - 0.310
   * - ff_cold
     - 0.4167
     - 0.993 (119)
     - 0.252
     - 0.790 (63)
     - 0.353
   * - ff_hot
     - 0.4176
     - 0.992 (119)
     - 0.281
     - 0.854 (63)
     - 0.353
   * - sf
     - 0.4165
     - 0.993 (119)
     - 0.245
     - 0.678 (63)
     - 0.423
   * - fs
     - 0.4166
     - 0.993 (119)
     - 0.243
     - 0.936 (126)
     - 0.389
   * - ss_1v62_125_rclow
     - 0.4163
     - 0.988 (119)
     - 0.364
     - 0.963 (126)
     - 0.430
   * - sf_1v98_m40_rchigh
     - 0.4166
     - 0.995 (119)
     - 0.211
     - 0.624 (63)
     - 0.432

The layout steps by at least 0.98 LSB everywhere. The schematic reads less at the major carry
(63 to 64) away from tt, because the kit's corner models move the current per finger with the
finger count, and in the schematic bit k is one device of 2^k fingers against a reference of 24.
Split into single fingers, as the extraction has them, the first-pass schematic DAC read 0.91 LSB
at sf instead of 0.52. Writing the units as single-finger copies would make the schematic honest
here, but it doubles the time of a ``loop_gain`` read (48.7 s against 26.5 s at tt), so we left the
schematic as it is.

On the 30 mismatch samples of ``dac_monotonic_mc`` the least step of the layout lies between 0.432
LSB (sample 1) and 0.936 LSB, with a sigma of 0.126 LSB, the largest deviation between 0.333 and
0.593 LSB, and the LSB between 0.373 and 0.457 uA (the same run).

The first pass of the DAC stepped down on about 1 % of dies. Its units were at L = 2 um, every
switch had one finger, and the cascode was sized for the middle of the range, so the units' drains
fell from 0.44 V to 0.22 V over the codes at tt and the line bowed by 0.61 LSB. Over 300 mismatch
samples at tt, three schematic samples stepped down at the major carry (worst -0.089 LSB, sample
185) and four on the layout (worst -0.297 LSB), and sample 8 of the row's 30 kept only 0.125 LSB
(``signoff sim`` at commit 8f4e76f). Three changes were tried in our own runs of the bench at tt,
100 seeds each on the schematic (a scratch script at commit 8f4e76f, not kept as a runner):

.. list-table::
   :header-rows: 1

   * - DAC
     - least step, mean and sigma (LSB)
     - least over 100 seeds (LSB)
     - seeds under 0
     - largest deviation (LSB)
   * - first pass
     - 0.600, 0.242
     - -0.033
     - 1
     - 1.195
   * - switches with a finger per eight units, cascode for the top code
     - 0.654, 0.222
     - 0.061
     - 0
     - 0.986
   * - both, and the units at L = 4 um
     - 0.787, 0.136
     - 0.421
     - 0
     - 0.613

The switches take the systematic loss at the major carry (0.90 to 0.98 LSB at tt on the schematic
split into single fingers), the cascode most of the bow, and the longer units the spread. The last
is the DAC of commit e33b09e. Over 300 samples at tt its schematic keeps at least 0.390 LSB (sample
185, where the first pass stepped down), with a sigma of 0.124 LSB, and its layout at least 0.311
LSB (sample 271), with a sigma of 0.122 LSB (``signoff sim signoff/ota.toml dac_sweep --corner tt
--samples 300`` at commit e33b09e, with ``--schematic`` and without, the second in 24 minutes on
eight cores). The longer units cost area,
and ``pfb_trim`` grew from 9,871 to 13,240 um2.

Cross-checks
------------

Sign-off does not re-simulate the loop figures by another method, so ``make check-loops`` does it
once at tt, on the built netlist, at code 20 and 0 V.

* The Tian differential loop gain at 1 Hz is compared with the open-loop gain of a second copy of
  the block that is closed at DC through 1 TH and driven through 1 F. The two must agree within
  1 dB and in sign.
* The CM phase margin from the Tian sweep is compared with the overshoot of a 10 mV step in
  series with the sense pins. The overshoot must lie between those of a two-pole loop with the
  margin divided and multiplied by the square root of 2, with 0.5 % to spare, which a margin off
  by a factor of 2 or a swapped loop sign cannot meet. A 10 mV step on VCM is also applied and
  must settle. Its overshoot is larger than the margin gives, because VCM also feeds the replicas
  of the tails and the VCM-side drains of the pairs sit on the fast fold, so it is printed but not
  compared.

In ``make check-loops`` at commit ec3191f both methods gave a gain of 95235.9 (99.6 dB) at code 20,
half a code under the tt crossing of the second pass.
The CM margin was 69.9 deg, and the sense step overshot 0.9 % against a band of 0 to 18.7 %
(1.5 % for the margin itself). The VCM step overshot 16.5 % and settled.

Results on the schematic
------------------------

The schematic report (``runs/schematic.md``, written by ``python3 runs/schematic.py`` after both
sign-off runs) gives every row of both amplifiers at the seven corners of the specification, with
the sizing's prediction for the same corner and its error. It also lists the crossings of
``trim_sweep`` and ``unity_step`` per corner, every sample of ``mc_trimmed_gain`` with its kept code,
and the least margin of ``mc_trim_margin`` at each of its six corners. Its per-corner tables take
the corners of the specification, so the two that ``signoff/ota.toml`` adds (ss_1v62_125_rclow and
sf_1v98_m40_rchigh) appear only under ``mc_trim_margin``. Sign-off judges every row at both, and
the sizing makes no prediction there. The figures are kept in the report alone, whose first line
names the commit of the sign-off runs it read.

The two plots below come from ``PYTHONPATH=src python3 doc/plot_benches.py``, which runs
``loop_gain`` at tt and ss_hot through ``suction_gain.benches.run`` into ``build/bench-plots/``
(together with the ``trim_sweep`` runs of the plot under "Trim sweep"). They were drawn at commit
b89d359, before the sizing counted the drawn core's wiring (sizing notes, "The wiring of the drawn
core"), and have not been drawn again since.

.. figure:: img/loop_gain_tt.png

   Magnitude and phase of the differential loop gain of ``pfb_ota`` at tt, at the kept code and
   0 V, with the UGF and the phase margin marked. Drawn by ``PYTHONPATH=src python3
   doc/plot_benches.py`` (``benches/loop_gain.sp`` at tt) at commit b89d359.

.. figure:: img/gain_levels.png

   Differential loop gain at 1 Hz against the output level at the kept code, at tt and ss_hot, with
   the limit of ``gain_over_swing``. Drawn by ``PYTHONPATH=src python3 doc/plot_benches.py``
   (``benches/loop_gain.sp`` at tt and ss_hot) at commit b89d359. Both runs keep the codes of the
   sign-off run (20 and 21).
