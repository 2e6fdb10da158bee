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
unit ``cmim`` cells inside a complete ring of 20 dummy cells and a ptap guard
ring. The unit is a parameter (15 um by default). The signed-off instance is
drawn at the filter's unit of 21 um, which the Makefile reads from the sizing
(``python3 -m gmc_filter.primitive_params cap_array``), the same source that
the filter's netlist uses. The placement is below, with rows from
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
and C1 at the bottom. The top plate plus the TopMetal1 spacing (1.64 um)
sets the pitch, which leaves room for four TopMetal2 tracks over each
column. At 21 um ``make`` prints a pitch of 21.8 um, so the kit's PCell draws
a top plate of 20.16 um there, smaller than the unit.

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

The figures below are of the 21 um instance. The ratios come from the
``cap_ratio`` bench that ``signoff run signoff/primitives.toml`` runs on the
extracted array (``build/signoff/primitives/spec/values.csv``), and the unit
capacitance is printed by
``tests/test_cap_array.py::test_extracted_unit_capacitance``. The sizing
takes the array's area from the drawn cell (``ota.area_um2``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Ring outline
     - 133.68 by 133.68 um
   * - Cell with its buses
     - 133.74 by 161.48 um, 21,596 um2
   * - Unit capacitance, extracted C3a over 2, at tt
     - 686.9 fF (664.9 fF by the reference thesis, eq. IV.1)
   * - C1a and C3a with their wiring, the other pins at AC ground, at tt
     - 2058.8 fF and 1373.8 fF
   * - ``cap_ratio_error_pct`` over the six corners
     - -0.08 to -0.10 %

The ratio depends on the order of the tracks and buses. Other orders were
tried while the array was drawn at 15 um and put the error past 0.5 %, but
those runs are not kept, so any change to the routing needs a fresh sign-off
run.

Note that the tracks of the a and b halves run side by side near the centre
line, so the extracted netlist (``make build/extracted/cap_array.spice``,
which runs ``signoff extract``) shows 14.9 fF between c1a and c1b and
18.4 fF between c3a and c3b. In the filter the two halves swing in opposite senses, which
adds each coupling once more to its side. The bench prints this case too
(``diff_ratio_error_pct``): at tt C1a reads 2073.8 fF and C3a 1392.2 fF, a
ratio 0.69 % below 3/2. The filter's model and its cross-check must take the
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

Dense device row
----------------

``row.py`` draws one row of NMOS devices in a ptap ring, or of PMOS devices
in an ntap ring and its n-well, and is how the filter's cells are drawn. A
row is a list of groups, each with W, L, a finger count, a series count and
its drain, gate and source nets. Each group is cut into chains of ``series``
gates in series, so a chain of two is one device of twice the length, and
the inner diffusions of a chain are nets of its own. Sections place the
chains from left to right. A section holds one group, two matched groups in
a placer pattern (ABBA or ABAB), or several groups in a written order with
one letter a chain. Every section of more than one group must put all its
groups' centroids at one place, which the placer's own check decides.

Each chain is turned so that its outer diffusions meet their neighbours' on
the same net. Of all the ways round with the fewest diffusion breaks, the
row takes the one that keeps the matched centroids closest. Neighbouring
chains of one size on a shared diffusion become one multi-finger ``nmos`` or
``pmos`` PCell, so the fingers share their source and drain strips. The two
row ends count as the ring's net, so a row ends either on a source at the
supply, where the dummy shares that diffusion, or with a diffusion break
before the dummy (review row R3-5). Dummies stand only at the two ends, with
gate, source and drain on the ring's net.

.. figure:: ota_cascode_row.png
   :width: 100%

   The OTA's PMOS cascode row (``ota_cascode_row``), drawn by ``make`` and
   pictured by ``make pictures``. The row breaks its diffusion between the
   groups and before each end dummy, because the sources are inner nodes.

.. figure:: ota_load_row.png
   :width: 100%

   The OTA's PMOS load row (``ota_load_row``). Loads, trims, the replica
   load and the trim diode share one diffusion, with sources on vdd at both
   ends, so the end dummies share the outer source strips.

The wiring uses Metal1 and Metal2 only, so that Metal3 and Metal4 stay free
for the cell's own wiring and Metal5 for the capacitor sheet. Gates of one
net that stand side by side share a Metal1 bar over their contacts. Every
net that leaves the row has a Metal2 lane with its pin, gates above the row
and sources and drains below it, and lanes whose spans do not overlap share
a track. A source, drain or dummy on the ring's net runs straight down to the
ring on Metal1. The reference schematic is rendered from the parameters
(``python3 -m sg13g2_primitives.schematic row PARAMS``), with the ports in
the order drains, gates, sources, then the ring's net.

``check`` refuses a width or length outside the kit's PCell limits (read from
the kit's ``sg13g2_tech.json``, 0.15 to 10 um wide for NMOS), a width under
0.3 um off the 10 nm grid (the PCell draws no contacts there), a finger count
that the series count does not divide, groups of both types in one row, a
gate too short for a contact on every finger, and matched groups of
different sizes.

Three rows of the OTA and one of the bias cell are signed off, with the
sizes and nets that the sizing writes (``python3 -m
gmc_filter.primitive_params NAME``). The bias cell's row holds its ibias
reference and the followers' current sink, each a stack of six 2/5 um
fingers in series, so it is the signed-off case of a series stack. The build
prints each group's centroid offset and the row's area against the summed
outline of its signal fingers as one-finger kit PCells. That outline is
computed from the rules that the PCell draws by, and ``tests/test_row.py``
measures it again from the kit's own PCells. The figures below are printed by
``make``, and ``signoff run signoff/primitives.toml`` judges each ratio
against a goal of at most 2.5.

.. list-table::
   :header-rows: 1

   * - Cell
     - Groups (W/L um, fingers)
     - Diffusion breaks
     - Cell (um)
     - Area (um2)
     - Outline (um2)
     - Ratio
   * - ``ota_load_row``
     - PMOS loads and trims of both sides, replica load and trim diode,
       10/5, 14 in one written order
     - 0
     - 88.46 by 15.29
     - 1352.6
     - 936.7
     - 1.44
   * - ``ota_tail_row``
     - NMOS tails, tail diode, replica tail and CMFB tails, 2/5, 20
     - 2
     - 121.34 by 5.31
     - 644.3
     - 268.1
     - 2.40
   * - ``ota_cascode_row``
     - PMOS cascodes of both sides, of the replica and of the trim diode,
       8/2, 14
     - 6
     - 44.12 by 12.77
     - 563.4
     - 398.2
     - 1.41
   * - ``bias_reference_row``
     - NMOS ibias reference (one chain) between the two chains of the
       followers' sink, 2/5 six in series, 18
     - 2
     - 110.58 by 4.79
     - 529.7
     - 241.3
     - 2.20

Every matched set in the four rows has a centroid difference of 0.000 um.
The tail and bias rows are the worst, because their 2 um fingers are short
beside the lanes and the ring. Note that the load and tail rows are longer than the
OTA's 60 um outline (``gmc_filter/floorplan.py``), so the OTA's layout must
fold each group into several rows. ``tests/test_floorplan.py`` keeps that
as two listed misses.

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
no gate over it) with a hole, and each channel (GatPoly over Activ) belongs
to the innermost ring whose hole holds it. A dummy is a channel whose gate,
source and drain are all on the ring's net.

The channels of one ring are sorted into devices before the dummies are
checked. Dummies are set aside first. Channels joined through an unlabelled
diffusion net, as in a series stack, form one chain, and chains with the
same gate nets and the same labelled diffusion nets are fingers of one
device. Two devices make a mirror when a gate net is also a source or
drain, and a pair when they have two gate nets. Anything else is a device
row, such as the OTA's load, tail and cascode rows. The bias reference row
holds a diode and its copy, so it reads as a mirror. A ring round a single
channel, as in the signed-off guard ring instances, holds no row and needs
no dummies. In a pair, mirror or device row, every row of channels must
begin and end with a dummy.

A dense row ends in one of two ways (see the section Dense device row). The
end dummy either shares the outer source strip on the ring's net, as in
``ota_tail_row``, or stands on its own Activ after a diffusion break, as in
``ota_cascode_row``. Both are read the same way. Note that a dummy whose
Activ runs into a signal finger has that finger's net on one side, so it is
no longer a dummy and the row is reported as having none at that end.

MIM cells are not given to rings one by one. They are first joined into
arrays by their grid: cells of one size are neighbours when they stand one
pitch apart on a row or a column, where the pitch is the least step between
cells of that size. Each array then belongs to the smallest ring whose hole
holds the whole array. An OTA with its own ring can therefore be placed under
the array, even with whole MIM cells over its ring hole, without taking those
cells from the array's dummy check (review row R3-4). Because the pitch is
taken over the whole cell, a second array of the same cell size at a wider
pitch would fall apart into single cells. The ladder's capacitors are one
array.

For each file the check prints what it found, then every error, and ends
with ``layout_rules: PASS`` or ``layout_rules: FAIL``. The tail row, for
example, reads ``0 capacitor arrays, 0 pairs, 0 mirrors, 1 row, 1 ring``.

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
   * - a pair, mirror or device row with no dummy at one end, also when
       only the dummy's gate is missing from a shared source strip
     - no dummy at the left end, no dummy at the right end
   * - an end dummy whose Activ runs into a signal finger
     - no dummy at the left end, no dummy at the right end
   * - an empty place in the outer ring of an array, also with a ringed
       device placed under the array
     - dummy ring is incomplete
   * - an array whose outer cells are all active
     - has no dummy ring
   * - an outer cell with a plate off the ring's net
     - is not on the guard-ring net

The messages name the cell and give the place in micrometres, and a row
message names its kind (pair row, mirror row or device row). The
tests draw the rows and the array at the filter's sizes and break copies of
them. A diff pair or a 50 um guard ring placed in the array's ring hole
under the MIM cells must pass.

A missing, empty or unreadable file, and a file with none of these
structures, fails with its own message. Note that a structure outside any
closed ring is reported only as unringed: its rows are not checked for
dummies and it is not counted as a pair, mirror or row, because a dummy is
defined by the ring's net. The planted fault
``dummy_ring_deleted`` leaves the dummy cells out of ``cap_array.py``, and
signoff's faults check runs ``make check-layout`` on the copy and expects
"dummy ring" in what it prints.

