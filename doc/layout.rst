Layout generator
================

The generator draws every layer itself with gdstk, in integer nanometres on the 5 nm grid, and
writes GDS on the kit's layer numbers. ``rules.py`` holds each SKY130 number that the drawing
uses, keyed by its periphery rule name, and the other modules take their dimensions from there.
A rectangle that falls off the grid is refused at once.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - primitive
     - what it draws
   * - ``mos_row``
     - one diffusion row of fingers, contacted source/drain strips with li, mcon and a met1 strip
   * - ``poly_contact``
     - licon on a poly pad, with the long enclosure along the poly
   * - ``via1`` and ``mcon``
     - a cut with its pads, the long enclosure along the wire
   * - ``ring``
     - a closed tap ring with its implant, contacts all round, li and met1

An NMOS row gets ``nsdm`` and a p+ ring (``psdm``) to VSS. A PMOS row gets ``psdm``, an n+ ring
(``nsdm``) to VDD, and an n-well that covers the ring with the tap enclosure.

Common-centroid pairs
---------------------

A matched pair is drawn in two rows of as many fingers as each device has, and the lower row is
the upper one with the two devices swapped. With an even count each row holds half the fingers of
each device, in units of two that share a drain, in the order ABBA (row two BAAB), or A BB AA B
when the half is odd. With an odd count the upper row starts with one finger of A on a drain and
goes on in pairs, as in A BB AA BB, so A has one finger fewer than B in that row and one more in
the other. The centroids then coincide along the rows and sit apart across them by the row pitch
over the finger count (0.24 um for M1's 15 fingers). Both devices share the source, so a change of
device always falls on a source strip.

Gates are collected by three poly bars. The bar between the rows carries device B of both rows,
and the bars above and below carry device A. Each bar has a contact over every gate it collects,
and li along the bar takes the gate to its net's trunk.

A dummy finger stands at each end of every row. Its gate, and the diffusion strip outside it, go
to the net of the strip beside it, so the dummy is off and LVS drops it as a shorted device. Each
row's strips rise on met1 to met2 buses above (upper row) or below (lower row), and every net
reaches its own met1 trunk at the left, where the port is labelled. A pair placed in a block
may give each net a side instead (left, right or both), and its ring is then centred on the rows.
A closed, contacted tap ring encloses the whole cell. A source on the body net joins the ring
through its trunk.

``draw_pair`` runs these steps in order, each a function of its own in ``matched.py``.

.. list-table::
   :header-rows: 1

   * - step
     - what it does
   * - ``check_pair``
     - refuses a pair without a shared source, without fingers, off the grid, or with an unknown side
   * - ``pair_rows``
     - owners and strip nets of both rows, with the dummies
   * - ``pair_stack``
     - heights of the rows, the three bars and the dummy pads
   * - ``draw_pair_rows``
     - both diffusion rows with their gates and contacted strips
   * - ``draw_implant``
     - ``nsdm`` or ``psdm`` over the rows
   * - ``draw_pair_bars``
     - the gate bars, the dummy pads and ``npc``
   * - ``draw_pair_risers``
     - met1 from each strip to its met2 bus
   * - ``draw_pair_trunks``
     - buses out to the trunks, bars onto them, labels
   * - ``tie_pair_dummies``
     - dummy gates onto their outer strips
   * - ``draw_group_ring``
     - the tap ring and, for PMOS, the n-well

.. image:: img/input_pair.png
   :alt: input_pair, eight fingers of 2.5 um per device at L = 0.5 um

.. image:: img/cross_pair.png
   :alt: cross_pair, four fingers of 1 um per device at L = 2 um

The pictures are drawn by ``make pictures`` (``doc/pictures.py`` under ``klayout -zz``) from the
GDS that ``make layout`` writes.

Mirror groups
-------------

A mirror group holds both halves of a differential branch, for example M2a and M2b. Each row of
the group is two diffusion islands, the a half left of the group's axis and the b half its mirror
image right of it, 1 um apart. Each island has a dummy finger at both ends, tied as in the pairs
through poly pads above the row. Its strips rise on met1 to two met2 buses above the row, the
drain's and the source's, which leave the group on the island's own side. The gates are collected
by a poly bar below the row, one piece for each run of fingers on one gate net, and each piece drops
on met1 to a met2 bus of its net that runs under both islands. A gate net on several rows joins
them on a met1 trunk left of the rows. The rows of one group may have different lengths (M5 holds
its fixed part at L = 2 um and its CMFB share at 0.5 um).

Every mirror output of the netlist is made of whole copies of its reference device (``netlist.rst``).
Those copies share all their nets, so the drawing counts fingers, not copies. A half longer than
26 um is split into rows of nearly equal count, and the layout holds exactly the netlist's fingers.

pfb_core
--------

``pfb_core`` is drawn from ``build/sizing/pfb_ota.json`` and the plan beside the netlist
(``build/netlist/pfb_ota.json``), which gives the finger counts of the mirror outputs. Its groups
are stacked on one vertical axis, each in its own ring, 2 um apart from ring to ring. The
order puts the outputs at the top, next to the CMFB block, and T and the copy gates at the bottom
half, next to the trim block.

.. list-table::
   :header-rows: 1

   * - group (bottom up)
     - devices
     - drawn as
     - fingers per half
     - L
   * - M0
     - input tail (one device on both halves)
     - mirror group, four rows
     - 36
     - 2 um
   * - M1
     - input pair, gates on INP and INN
     - common-centroid pair
     - 15
     - 0.5 um
   * - M6
     - cross-coupled pair, source on T
     - common-centroid pair
     - 1
     - 1 um
   * - Q
     - IADJ/2 copies on X, gates gq2 to gq6
     - mirror group, two rows
     - 31
     - 0.5 um
   * - M2
     - folding sources
     - mirror group, two rows
     - 58
     - 0.5 um
   * - M3
     - PMOS cascodes
     - mirror group
     - 20
     - 0.35 um
   * - M4
     - NMOS cascodes
     - mirror group
     - 10
     - 1 um
   * - M5
     - fixed part on the servo, CMFB share on cmfb
     - mirror group, two rows
     - 7 and 7
     - 2 um and 0.5 um

The nets that join groups run on met1 lines in a channel on each side of the stack. The a half's
XP (``xa``), OUTN and YP (``ya``) run on the left and the b half's on the right, each line the
mirror of its partner, and the tail, VDD and VSS run on both sides. Every bus reaches its line
on met2, across the rings and the other lines, with a via at the line. Each ring joins the VDD or
VSS line at both sides. The pins are labelled on metal: VDD, VSS and OUTN on the left channel,
OUTP on the right, INP and INN on M1's trunks, T on M6's, and the gate pins on their buses.

With only one finger per device, M6 has A in the upper row and B in the lower one, so its
centroids sit a row pitch apart. The trim takes out the offset that this adds to the crossing.

.. image:: img/pfb_core.png
   :alt: pfb_core, M5 at the top and M0 at the bottom, with the channel lines on both sides

The core holds 370 fingers and 638 um2 of gate. Sign-off gives its area as 7,039 um2, and passes its
DRC, LVS and extraction (``signoff run signoff/ota.toml`` at commit ab7fd93).

Floorplan of pfb_ota
--------------------

``pfb_ota`` is one top cell over four blocks, each a subcircuit of the netlist and a cell of
``signoff/ota.toml`` with its own schematic. So far only ``pfb_core`` is drawn. The block's
vertical axis is the core's, and every differential path is drawn mirror-symmetric about it, with
the a half (INP, XP, OUTN) on the left and the b half on the right.

.. code-block:: text

            OUTN  SENSEP   VCM   SENSEN  OUTP
        +---------------------------------------+  VDD rail
        |               pfb_cmfb                |
        |   sense pairs, fold and diode, servo  |
        +---------------------------------------+
        |                                       |
   INP  |   ch.   pfb_core: M5 M4 M3 M2 Q   ch. |  INN
        |   a     M6 M1 M0 on the axis      b   |
        |                                       |
        +-------------------+-------------------+
        |     pfb_bias      |     pfb_trim      |
        +-------------------+-------------------+  VSS rail
                 IBIAS           TRIM[6:0]

``pfb_cmfb`` sits above the core, next to the outputs and to M5, whose gates it drives on
``cmfb`` and ``servo``. ``pfb_bias`` and ``pfb_trim`` sit below it. The trim block's DAC meets T
and its copy gate lines meet Q in the lower half of the core, and the bias block's lines run up the
core's channels to M0, M2, M3 and M4. VDD runs along the top and VSS along the bottom, and both also
run on the channel lines of the core. The pins sit on the edge nearest their devices, INP and INN
at the height of M1 on the left and right edges.

The area below is estimated from the devices of each block in ``build/netlist/pfb_ota.spice``. A
row of fingers takes the strips and gates along it and about 2.6 um of bar, pads and buses across
it. The drawn core takes 3.62 times its rows, in rings, dummies, gaps and channels, and the other
blocks are scaled by the same factor, so the total is an upper estimate. The CMFB's long devices
spend less of their area on strips and rings than the core does. The table is printed by
``python3 doc/area.py`` at commit ab7fd93.

.. list-table::
   :header-rows: 1

   * - block
     - devices
     - fingers
     - gate (um2)
     - rows (um2)
     - at the core's overhead (um2)
   * - ``pfb_core``
     - 57
     - 370
     - 638
     - 1,944
     - 7,039 (drawn)
   * - ``pfb_cmfb``
     - 42
     - 972
     - 6,939
     - 17,256
     - 62,486
   * - ``pfb_bias``
     - 23
     - 146
     - 529
     - 1,428
     - 5,171
   * - ``pfb_trim``
     - 35
     - 264
     - 859
     - 2,317
     - 8,389
   * - all
     -
     -
     - 8,966
     - 22,945
     - 83,085

The rows column counts the high_po resistor bodies too. The servo's two folds and its capacitor
hold 4,160 um2 of the CMFB's 6,939 um2 of gate, so that block sets the size of the whole. The
block will lie between its rows alone and the estimate at the core's overhead, above the plan's
25,000 to 35,000 um2 unless the CMFB is drawn much denser than the core.

Cells
-----

These five cells carry the pair drawing through sign-off at sizes of their own, and
``pfb_core`` (above) is the sixth cell of ``signoff/ota.toml``, drawn at the sizing's sizes. The
two extreme variants bound the range the sizing may ask for, so that DRC and LVS in sign-off cover
the generator's whole range, and ``fold_pair`` carries the PMOS rows through sign-off.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - fingers per device
     - finger width
     - L
     - ports
   * - ``input_pair``
     - M1a, M1b (nfet_01v8)
     - 8
     - 2.5 um
     - 0.5 um
     - DA DB GA GB S VSS
   * - ``cross_pair``
     - M6a, M6b (nfet_01v8), gates crossed
     - 4
     - 1 um
     - 2 um
     - XP XN T VSS
   * - ``input_pair_min``
     - M1a, M1b (nfet_01v8)
     - 2
     - 0.42 um
     - 0.15 um
     - DA DB GA GB S VSS
   * - ``cross_pair_max``
     - M6a, M6b (nfet_01v8), gates crossed
     - 8
     - 5 um
     - 4 um
     - XP XN T VSS
   * - ``fold_pair``
     - M2a, M2b (pfet_01v8)
     - 8
     - 2 um
     - 0.5 um
     - XP XN VBP VDD

Schematics
----------

``netlist.py`` writes each cell's subcircuit from the same parameters. The kit's models take ``w``
as the total width, so ``w`` is the finger count times the drawn finger width, with ``nf`` beside
it. A unit test measures every gate in the drawn GDS and holds ``w/nf`` and ``l`` of the netlist
to it.

Guard-ring check
----------------

Sign-off does not judge guard rings, so ``suction-gain check-rings`` does. The matched groups come
from the cell's schematic (``build/netlist/CELL.spice``), not from the generator: a device named
``m<digit>[c]<a|b>[_n]`` belongs to group ``M<digit>`` on side a or b, and a group with devices on
both sides must be judged (M1, M6, M2, M3, M4 and M5 in ``pfb_core``, with M5's CMFB share in M5).
The check extracts every finger from the flattened GDS with KLayout, names nets from the pin labels,
and ties the layout's devices to the schematic's with KLayout's netlist comparer, parallel copies
and fingers merged and sizes ignored, so the unlabelled inner nets are found by their connections.
A group's box is the bounding box of its gates.

Around each box it takes the tap under the right implant within 20 um, closes gaps up to one
contact pitch (0.34 um), and looks for a hole in that tap which holds the whole group. Every part
of the ring must lie within 0.5 um of a contact, so that contacts are never more than 1 um apart.
Where rings nest, one that passes is enough. The generator still writes a list of its groups
(``CELL.groups.json``), and a matched group of the schematic that the list leaves out fails with
its name, though its ring is judged all the same. The check prints one line for each group and
exits 1 when a ring is missing, open or short of contacts, a group is not found in the layout, or
the list and the schematic disagree, and 2 when the layout, the schematic or the list cannot be
read. It takes about a second on ``pfb_core``.
