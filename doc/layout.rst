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

A matched pair is drawn in two rows. Each row holds half the fingers of each device, and the lower
row is the upper one with the two devices swapped, so the centroids of A and B coincide for any
finger count. With an even number of fingers per row the fingers come in units of two that share a
drain, in the order ABBA (row two BAAB). With an odd number the row starts and ends on a drain,
as in A BB AA B. Both devices share the source, so a change of device always falls on a source
strip.

Gates are collected by three poly bars. The bar between the rows carries device B of both rows,
and the bars above and below carry device A. Each bar has a contact over every gate it collects,
and li along the bar takes the gate to the left side.

A dummy finger stands at each end of every row. Its gate, and the diffusion strip outside it, go
to the net of the strip beside it, so the dummy is off and LVS drops it as a shorted device. Each
row's strips rise on met1 to met2 buses above (upper row) or below (lower row), and every net
reaches its own met1 trunk at the left, where the port is labelled. A closed, contacted tap ring
encloses the whole cell. A source on the body net joins the ring through its trunk.

.. image:: img/input_pair.png
   :alt: input_pair, eight fingers of 2.5 um per device at L = 0.5 um

.. image:: img/cross_pair.png
   :alt: cross_pair, four fingers of 1 um per device at L = 2 um

The pictures are drawn by ``make pictures`` (``doc/pictures.py`` under ``klayout -zz``) from the
GDS that ``make layout`` writes.

Cells
-----

The sizes are placeholders until the sizing step writes them. The two extreme variants bound the
range the sizing may ask for, so that DRC and LVS in sign-off cover the generator's whole range,
and ``fold_pair`` carries the PMOS rows through sign-off.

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

Sign-off does not judge guard rings, so ``suction-gain check-rings`` does. The generator writes a
group list beside each GDS (``CELL.groups.json``) with the box of each matched group and the kind
of ring it needs. The check reads the GDS with KLayout, takes the tap under the right implant
within 20 um of the group, closes gaps up to one contact pitch (0.34 um), and looks for a hole in
that tap which holds the whole group. It then asks that every part of the ring lies within 0.5 um
of a contact, so that contacts are never more than 1 um apart. It prints one line for each group,
and exits 1 when a ring is missing, open or short of contacts, or 2 when the layout or its list
cannot be read.
