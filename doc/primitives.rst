Layout primitives
=================

Every primitive is a Python generator in ``sg13g2_primitives/`` that places
the kit's SG13_dev PCells and draws its own wiring with ``klayout.db``. It
runs inside ``klayout -zz -r sg13g2_primitives/build.py``, because the PCell
library is only loaded there. Each generator checks its parameters before it
draws anything, so a bad size or net name stops the run with a message and
leaves no GDS behind. Each also writes a reference schematic from the same
parameters (``python3 -m sg13g2_primitives.schematic NAME``), which LVS
compares with the drawn cell.

Design-rule values and layer numbers are read from the kit's own files
(``sg13g2_tech_default.json`` of the DRC deck and ``sg13g2.lyp``), and every
conversion between metres, micrometres and database units is in
``kit.py``.

Contacted transistor
--------------------

``mos.py`` places one ``nmos`` or ``pmos`` PCell and contacts its gate. The
PCell draws no gate contact, so the gate poly is extended past the channel to
a ``via_stack`` from GatPoly to Metal1. The via's own Metal1 is smaller than
the minimum Metal1 area (M1.d), so a square Metal1 pad of that area covers it.

Guard ring
----------

``guard_ring.add_ring`` draws a closed ring around a given box: Activ and
Metal1 as one band, with a row of contacts along each side at the kit's
contact pitch, kept clear of the corners. A ptap ring has pSD over the band.
An ntap ring sits in an n-well that covers the whole ring and what it
encloses. The ring's net is labelled on Metal1.

Two instances are signed off, each a 20 um ring around one 2/1 um transistor
whose body it ties, because LVS refuses a cell with no device.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ring
     - Device
     - Ports
   * - ``guard_ring``
     - ptap, vss
     - NMOS
     - d g s vss
   * - ``guard_ring_ntap``
     - ntap in n-well, vdd
     - PMOS
     - d g s vdd

Unit-capacitor array
--------------------

``cap_array.py`` draws the six capacitors of the ladder as a 4 by 4 array of
unit ``cmim`` cells (15 by 15 um by default) inside a complete ring of 20
dummy cells and a ptap guard ring. The placement is below, with rows from
top to bottom.

::

    D    D    D    D    D    D
    D   c2b  c1a  c1b  c2a   D
    D   c2a  c3b  c3a  c2b   D
    D   c1a  c3a  c3b  c1b   D
    D   c1b  c2a  c2b  c1a   D
    D    D    D    D    D    D

Each b cell is the mirror image of an a cell about the vertical centre line.
C3a and C3b have their centroids at the centre. A 3-cell capacitor cannot,
because three half-pitch offsets never add to zero, so C1 and C2 sit exactly
1/6 pitch off in x and in y. The generator prints every offset, and
``checks/cap_centroids.py`` traces the drawn layout from the MIM plates to the
pins and reads the same offsets back.

All bottom plates are one Metal5 sheet on vss, which is tied to the ring's
Metal1 by via stacks along all four sides. The dummy top plates are tied to
the same sheet. Each active top plate has its own TopMetal2 track over the
array to a TopMetal1 bus outside the ring, with C2 and C3 leaving at the top
and C1 at the bottom. The TopMetal1 spacing (1.64 um) sets the pitch at
16.76 um, which leaves room for four TopMetal2 tracks over each column.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - c1a c1b c2a c2b
     - top plates of 3 unit cells each
   * - c3a c3b
     - top plates of 2 unit cells each
   * - vss
     - bottom plates, dummies and guard ring

The figures below come from ``make test``, whose ``signoff run
signoff/primitives.toml`` runs the ``cap_ratio`` bench on the extracted array
and writes ``build/signoff/primitives/spec/values.csv``. The unit capacitance
is printed by ``tests/test_cap_array.py::test_extracted_unit_capacitance``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Ring outline
     - 102.48 by 102.48 um
   * - Cell with its buses (``cap_array.area_um2``)
     - 13359 um2
   * - Unit capacitance, extracted C3a over 2, at tt
     - 358.6 fF (339.9 fF by the reference thesis, eq. IV.1)
   * - C1a and C3a with their wiring, the other pins at AC ground, at tt
     - 1073.1 fF and 717.1 fF
   * - ``cap_ratio_error_pct`` over the six corners
     - -0.22 to -0.26 %

The ratio depends on the order of the tracks and buses. Other orders were
tried while the array was drawn and put the error past 0.5 %, but those runs
are not kept, so any change to the routing needs a fresh sign-off run.

Note that the tracks of the a and b halves run side by side near the centre
line, so the extraction shows 11.6 fF between c1a and c1b and 15.3 fF between
c3a and c3b. In the filter the two halves swing in opposite senses, which
adds each coupling once more to its side. The bench prints this case too
(``diff_ratio_error_pct``): at tt C1a reads 1084.7 fF and C3a 732.4 fF, a
ratio 1.27 % below 3/2. The filter's model and its cross-check must take the
differential capacitances, not the ones of the locked row.

Common-centroid placer
----------------------

``place.py`` turns the finger counts of two devices into rows of device
names, framed by a dummy at both ends of every row, and reports each
device's centroid. It knows only the names, never what the devices are for.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Four fingers each
     - Rows
   * - ``ABBA``
     - D a b b a a b b a D
     - one
   * - ``ABAB``
     - D a b a b b a b a D
     - one
   * - ``cross``
     - D a b a b D over D b a b a D
     - two

In one row both centroids can only meet at the centre when the row reads the
same both ways, so unequal finger counts (for example 2 and 4, in either
order) take such a row, and two odd counts are refused. The cross pattern
needs the same even count for both devices. ``check_common_centroid``
refuses any pattern whose centroids differ, which catches a single finger
moved to another slot.

A device can be a chain of fingers in series, which is how we draw a gate
longer than the 10 um that the models cover. When a device has an even
number of chains, each segment of the chain takes mirror pairs of fingers,
so the segments keep the common centroid too. With one chain the segments
follow each other along the row.

Router
------

``route.py`` draws straight and L-shaped wires, via stacks and rails on
Metal1 to Metal4, with the via cuts and landings drawn as our own shapes.
It keeps the shapes of every net on each metal, and shapes that are already
in the cell (a device's strips, a ring) are claimed for their nets first. A
shape that would touch or overlap another net on the same metal is refused
before it is drawn. Spacing is left to DRC. A metal outside Metal1 to Metal4
is refused by name.

Rows of transistors
-------------------

``array.py`` builds both the pair and the mirror. Every finger is a
contacted one-finger device from ``mos.py``, placed at the slot pitch of its
row (diffusion width plus 0.7 um, which keeps the pSD of neighbouring PMOS
fingers apart). Each row has its source and drain tracks on Metal2 below
it and its gate tracks above it, one track a net, and a Metal1 stub joins
each terminal to its track. A net with tracks in more than one place, and
every port, has a Metal3 spine left of the rows that joins its tracks and
carries its pin. The dummies have gate, source and drain on the ring's net,
whose tracks run across the ring and drop onto it at both ends, so LVS drops
them as shorted devices. The ring is 1 um clear of everything inside.

Differential pair
-----------------

``diff_pair.py`` draws two matched devices ``a`` (gate ``g1``, drain ``d1``)
and ``b`` (``g2``, ``d2``) with a common source ``s``, in NMOS inside a ptap
ring on vss or in PMOS inside an ntap ring and its n-well on vdd. Each
device is split into fingers and interleaved as in the reference thesis,
Section IV, where each device of the input pairs is broken into halves
that are interleaved.

The signed-off instance is near the pair that the OTA needs (DR-4): each
device is two parallel chains of two 0.5/10 um fingers in series, W/L =
1/20 um with 20 um2 of gate, in the cross pattern. The inner node of each
chain is ``a_1`` or ``b_1``.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - d1, d2
     - drains of devices a and b
   * - g1, g2
     - gates of devices a and b
   * - s
     - common source
   * - vss (NMOS) or vdd (PMOS)
     - guard ring, bodies and dummies

Cascoded current mirror
-----------------------

``cascode_mirror.py`` is a low-voltage cascode mirror in NMOS. The input
current enters the drain of the cascode M3, which is also the gate of the
mirror pair M1 and M2, so the mirror devices sit at a drain voltage of
vcas minus the cascode's gate-source voltage instead of their own gate
voltage. That lets the output go down to 0.3 V. The mirror devices form one
row and the cascodes M3 and M4 another, each ABBA with its own dummies.

The signed-off instance carries 100 nA. M1 and M2 are 0.3/10 um fingers,
two in series (W/L 0.3/20 um), because a short mirror device runs so deep
in weak inversion at ff and 125 C that the input cascode falls into
triode. M3 and M4 are two 2/2 um fingers each.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - iin
     - input current, drain of M3 and gates of M1 and M2
   * - iout
     - output current, drain of M4
   * - vcas
     - gates of the cascodes
   * - vss
     - sources of M1 and M2, guard ring, bodies and dummies

Results of the pair and mirror
------------------------------

The figures below come from ``signoff run signoff/primitives.toml`` after
``make all`` (``make test`` runs the same), which runs the ``mirror`` and
``pair`` benches on the extracted cells and writes
``build/signoff/primitives/spec/table.md``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``diff_pair.area_um2`` (NMOS), ``diff_pair_pmos.area_um2``
     - 1264.5 um2, 1313.7 um2
   * - ``cascode_mirror.area_um2``
     - 1163.4 um2
   * - ``mirror_error_pct`` over the six corners and 0.3 to 0.9 V out
     - -0.86 % (ss_hot) to +0.79 % (ff_hot)
   * - ``pair_offset_mv``, 30 samples at tt, mean and 3 sigma
     - -4.22 to +4.65 mV (sigma 1.48 mV)

The mirror bench holds vcas 30 mV above the mirror gate with an ideal
source, because only a bias that tracks the gate keeps the mirror devices at
a low drain voltage at every corner. It prints the largest and the smallest
error of the sweep, and signoff judges both. The pair bench servoes g1 so
that the operating point nulls the differential output across two equal
2 Mohm loads, with 200 nA in the tail and g2 at 0.55 V.

The Pelgrom estimate of the offset sigma is sqrt(2) times 3.9 mV um over
the square root of 20 um2, which is 1.23 mV. The coefficient is the kit's
one-device figure (``sg13g2_lv_nmos_delvto_mm`` in the NMOS mismatch
library). ``tests/test_pair_bench.py`` runs the 30 seeds on the reference
schematic and gets 1.28 mV. The extracted cell draws other random numbers,
because its devices come in another order, and gives 1.48 mV.

Layout rule check
-----------------

LVS and R-C extraction cannot see an open guard ring or a missing dummy,
because neither changes the netlist that matters. ``checks/layout_rules.py``
therefore reads a GDS and finds the structures from its shapes alone, never
from what the generators print. ``make check-layout`` runs it on every
primitive, and ``make test`` runs that target.

The check flattens the cell and traces the nets through diffusion, poly,
contacts, every metal and via, and the MIM top plates, naming each net by
the texts on its metal. A guard ring is a tap band (Activ with contacts and
no gate over it) with a hole, and each channel (GatPoly over Activ) and each
MIM cell belongs to the innermost ring whose hole holds it. Among the
channels of one ring, a gate net that is also a source or drain makes a
mirror, and two gate nets make a pair. A dummy is a channel whose gate,
source and drain are all on the ring's net.

.. list-table::
   :header-rows: 1

   * - Fault
     - Message
   * - a tap band round a structure that does not close
     - guard ring is open
   * - no tap band round a structure
     - has no guard ring
   * - a ring whose net carries no text
     - not tied to a labelled net
   * - a pair or mirror row that does not start or end with a dummy
     - no dummy at the left end, no dummy at the right end
   * - an empty place in the outer ring of an array
     - dummy ring is incomplete
   * - an array whose outer cells are all active
     - has no dummy ring
   * - an outer cell with a plate off the ring's net
     - is not on the guard-ring net

A missing, empty or unreadable file, and a file with none of these
structures, fails with its own message. Note that a structure outside any
closed ring is reported only as unringed: its rows are not checked for
dummies and it is not counted as a pair or mirror, because a dummy is
defined by the ring's net. The planted fault
``dummy_ring_deleted`` leaves the dummy cells out of ``cap_array.py``, and
signoff's faults check runs ``make check-layout`` on the copy and expects
"dummy ring" in what it prints.

