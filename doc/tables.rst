gm/ID tables
============

The sizing takes every device figure from tables that ngspice writes from the kit's models, so no
device number is typed into the code. ``suction-gain tables`` (run by ``make``) writes one deck for
each device, process corner and temperature, runs the decks in a process pool with one ngspice
thread each, and stores the results in ``build/tables/``. The tables are built from source on every
clean build and in CI, and are never committed.

How they are made
-----------------

Each deck loads ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` at its process corner and
sweeps VGS and VDS with a nested DC sweep over a row of devices, one for each length and body bias.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - device
     - nfet_01v8, pfet_01v8, nfet_01v8_lvt
   * - process corner
     - tt, ss, ff, sf, fs
   * - temperature
     - -40, 27 and 125 C
   * - L
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 2.8 and 4 um
   * - VSB
     - 0, 0.2 and 0.4 V for pfet_01v8; 0, 0.2, 0.4, 0.6, 0.9 and 1.2 V for the two nfets
   * - VDS
     - 0.05 to 1.8 V in 50 mV steps
   * - VGS
     - 0 to 1.8 V in 25 mV steps

For the pfet the axes are VSG, VSD and VBS, and every figure is stored as a magnitude. The nfets
reach further in VSB because the sources of the cross-coupled pair sit 0.7 to 1.2 V above VSS and
those of the CMFB sense pairs up to about 0.7 V. The kit's
models are binned in length, with bin edges at 0.18, 0.25, 0.5, 1, 2 and 4 um. We sweep every
edge and one length inside each bin, because the figures bend sharply between two edges.

The swept device is a row of four 2 um fingers (``w=8 nf=4``) with source strips at both ends and
every strip 0.28 um wide, which is the contacted strip that the layout generator draws. We use
four fingers and not one, because the kit shifts VTH at the process corners by an amount that
depends on the total width of the device. At ss_hot a lone finger draws 2.8 % more current per
width than the four-finger row, and rows of 8 and 16 fingers draw 0.45 and 0.67 % less (figures
below).

Every run folder (``build/tables/run/DEVICE_CORNER_TEMP/``) holds its deck, log and a
``.spiceinit`` with ``ngbehavior=hsa`` and one thread, so devices with nf > 1 are modelled as the
kit's spinit and sign-off model them. Each deck's binary raw file is converted to
``build/tables/DEVICE_CORNER_TEMP.npz`` and then deleted. The file ``manifest.json`` records the
kit, the model library and a SHA-256 digest over it and every file that it reads, the ngspice
version, the device geometry, the grid and a digest of each table. ``make`` skips the build when the
manifest matches the installed kit and every table matches its digest.

.. list-table:: Stored figures, per table point
   :header-rows: 1

   * - name
     - figure
   * - ``id``, ``gm``, ``gds``, ``gmbs``
     - drain current and the three conductances
   * - ``vth``, ``vdsat``
     - threshold and saturation voltage as BSIM4 reports them
   * - ``cgg``
     - total gate capacitance, intrinsic and overlap
   * - ``cgs``, ``cgd``
     - gate to source and gate to drain, intrinsic and overlap
   * - ``cdd``
     - total drain capacitance, intrinsic, overlap and junction
   * - ``cjd``
     - the drain junction alone, for a layout whose drain strips differ from the swept row

The capacitances are the ones that an AC admittance sees at the terminal: ``cgg`` is BSIM4's
``cgg`` plus ``cgso``, ``cgdo`` and ``cgbo``, and ``cdd`` is ``cdd`` plus ``cgdo`` and ``capbd``.
A test holds both to the imaginary part of a simulated admittance within 2 %.

In ``make bench-tables`` at commit 8e80521 on 2026-12-24 (8 cores), the set had 30 NMOS decks of
173,448 points and 15 PMOS decks of 86,724, 6,504,300 points in all. One NMOS deck alone took
10.7 s and the whole set 70.4 s on 8 workers, which is 6.6 times one deck. The decks' own times
added up to 7.8 times the whole set's. On a 2-core machine the set should take about half of that
sum, 4.6 minutes, which was not measured here.

How they are read
-----------------

``suction_gain.lookup.Tables`` opens the manifest and refuses tables that were built for another
kit or from other model files than the installed ones. ``device()`` loads one table and checks its
digest. A table answers at a gm/ID, at a VGS or at a current density
(``at_id_w``, as a mirror sets a device at every corner), for any L, VDS and VSB inside the grid.

.. code-block:: python

    from suction_gain.lookup import Tables, corners

    tables = Tables("build/tables")
    fold = tables.device("pfet_01v8", "ss", 125).at_gm_id(10, l=1.0, vds=0.175)
    width = 110e-6 / fold.id_w                      # um for 110 uA
    go2 = fold.gds_w * width

    # the corner with the highest VDSAT at the same bias
    name, point = tables.worst("pfet_01v8", corners(), "vdsat", True, l=1.0, vds=0.2, gm_id=10)

The same lookup is on the command line::

    suction-gain lookup pfet_01v8 --process ss --temp 125 --l 1 --vds 0.175 --gm-id 10

.. list-table:: Fields of an operating point
   :header-rows: 1

   * - field
     - unit
     - figure
   * - ``vgs``, ``vth``, ``vdsat``
     - V
     - gate voltage at the point, threshold, saturation voltage
   * - ``gm_id``
     - 1/V
     - gm/ID
   * - ``id_w``, ``gm_w``, ``gds_w``, ``gmbs_w``
     - A/um, S/um
     - current and conductances per um of width
   * - ``gm_gds``
     - 
     - intrinsic gain
   * - ``ft``
     - Hz
     - gm / (2 pi cgg)
   * - ``cgg_w``, ``cgs_w``, ``cgd_w``, ``cdd_w``, ``cjd_w``
     - F/um
     - capacitances per um of width

At a gm/ID, every grid node around the query (in L, VSB and VDS) is solved for the VGS at which its
gm/ID falls to the target, on the part of the curve past its maximum. The node's figures are taken
at that VGS, and the nodes are weighted together. Along VGS, VDS and VSB the weights are cubic over
the four nearest nodes (three at an end of the grid), because the conductances bend sharply between
two 50 mV steps of VDS near saturation. Along L they are linear in log L, because a cubic across a
bin edge overshoots. Currents, conductances, their ratios, fT and the gate and drain capacitances
are weighted on a log scale, and voltages on a linear one.

A lookup fails with a ``TableError`` that says why when:

- L, VDS, VSB or VGS lies outside the grid, by any amount;
- the gm/ID is above the curve's maximum or below its value at 1.8 V at any node that the query uses;
- the gm/ID is reached more than once on the falling part of a node's curve (see the pfet below);
- a current density is above the node's current at 1.8 V or below its current at 0 V;
- the manifest or a table is missing, garbled or does not match its digest, or the kit named is not
  installed.

The corners of the specification come from ``lookup.corners()``, which reads them from the
specification itself. ``Tables.worst()`` evaluates one bias at each corner and returns the corner
whose figure is the greatest or the least.

Accuracy
--------

Three tests run ngspice on a four-finger device at a looked-up point off the VDS and VSB grid and
hold the table's ID/W and gm/gds to the direct operating point within 2 %. The points are
nfet_01v8 at tt (gm/ID 12, L 0.5 um, VDS 1.125 V, VSB 0.1 V), pfet_01v8 at ss, 125 C (gm/ID 10,
L 1 um, VSD 0.175 V, the folding source's region) and nfet_01v8_lvt at ss, -40 C (gm/ID 18,
L 1 um, VDS 0.325 V, VSB 0.15 V). Each point has VDS far from VGS, so that a table with the two
exchanged would fail. A fourth test runs the nfet point with its VGS and VDS exchanged and requires
the comparison to miss. In a run of the three points exchanged at commit 5fd4ac4, ngspice's ID/W
differed from the table's by 89 % for the nfet and by factors over 20,000 for the other two.

``make tables-accuracy`` repeats the comparison at 24 fixed-seed random biases for each device and
each of the seven corners of the specification, half of them at grid lengths and half between.
For the pfet a third of the draws sit at the folding source's bias (VSD 0.15 to 0.25 V, gm/ID 8
to 14). Its run at commit 5fd4ac4 on 2026-12-24, before the NMOS VSB axis was extended and not
repeated since, printed:

.. list-table:: Lookup error against ngspice, in %
   :header-rows: 1

   * - device and figure
     - points
     - median
     - 95th percentile
     - largest
   * - nfet_01v8 ID/W, L on the grid
     - 83
     - 0.05
     - 0.20
     - 0.52
   * - nfet_01v8 gm/gds, L on the grid
     - 83
     - 0.01
     - 0.27
     - 0.60
   * - pfet_01v8 ID/W, L on the grid
     - 81
     - 0.07
     - 0.30
     - 0.66
   * - pfet_01v8 gm/gds, L on the grid
     - 81
     - 0.07
     - 0.79
     - 1.41
   * - pfet_01v8 gm/gds, VSD up to 0.25 V, L on the grid
     - 37
     - 0.31
     - 1.01
     - 1.41
   * - nfet_01v8_lvt ID/W, L on the grid
     - 83
     - 0.05
     - 0.27
     - 0.39
   * - nfet_01v8_lvt gm/gds, L on the grid
     - 83
     - 0.01
     - 0.37
     - 0.82
   * - nfet_01v8 ID/W, L between grid lengths
     - 81
     - 0.69
     - 5.00
     - 11.35
   * - nfet_01v8 gm/gds, L between grid lengths
     - 81
     - 0.71
     - 3.93
     - 20.55
   * - pfet_01v8 ID/W, L between grid lengths
     - 81
     - 0.56
     - 19.80
     - 135.01
   * - pfet_01v8 gm/gds, L between grid lengths
     - 81
     - 1.11
     - 22.35
     - 45.40
   * - nfet_01v8_lvt ID/W, L between grid lengths
     - 83
     - 0.58
     - 3.49
     - 6.40
   * - nfet_01v8_lvt gm/gds, L between grid lengths
     - 83
     - 0.37
     - 2.84
     - 4.12

At grid lengths the largest error of the run was 1.41 %, against the 5 % error in go2 that
finding U2 of the design review of the plan takes as its failing case. Between grid lengths the
error can be large, because the kit's figures jump at a bin edge. The worst case of the run was pfet_01v8 at ff_hot (L = 0.525 um,
VSD = 0.442 V, VBS = 0.359 V, gm/ID = 20.3), where the table gave gm/gds = 149.8 from its nodes at
0.5 and 0.7 um and ngspice gave 103.1. The sizing should therefore pick its lengths from the grid. Of the
draws, 4, 6 and 2 were refused, as off the table or reached more than once.

The same run compared rows of 1 to 16 fingers with the four-finger table at ss_hot (nfet_01v8,
L = 0.5 um, VDS = 0.6 V, gm/ID = 12). ID/W was +2.83 % for one finger, +0.91 % for two, -0.45 %
for 8 and -0.67 % for 16.

What the kit's models do
------------------------

The pfet_01v8 has a stretch of moderate inversion where gm/ID hardly changes. At tt, 27 C,
L = 0.5 um and VSD = 0.6 V, ``suction-gain lookup`` at commit 5fd4ac4 gave gm/ID of 17.18, 17.12 and
17.11 at VSG of 0.80, 0.85 and 0.90 V, while ID/W rose from 19 to 107 nA/um. A gm/ID in that band
names several currents, so the lookup refuses a target that the curve reaches more than once and
asks for a lookup by VGS. Note that a target just outside the band is answered, but small changes
of the target move VGS by tens of millivolts there. The sizing should keep its pfet devices out of
this band or size them by VGS.

The plot shows gm/gds and ID/W against gm/ID at tt for every length, drawn by ``make plots`` from
the tables of commit 18df88f. The pfet's band is the near-vertical part of its ID/W curves at gm/ID
16 to 17.

.. image:: img/gm_id_tt.png
