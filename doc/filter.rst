Filter synthesis
================

The filter is the third-order Chebyshev low-pass of the reference thesis,
Section III.2, built as a doubly terminated ladder (source resistor, shunt
C1, series L2, shunt C3, load resistor) and then turned into five gm-C
integrators on six grounded capacitors. ``gmc_filter/synthesis.py``
computes every value from the order and the ripple, and
``python3 -m gmc_filter.synthesis`` prints them beside the thesis's own.
All figures below come from that command.

Prototype
---------

For 0.5 dB of ripple the ladder values are g1 = g3 = 1.5963 and
g2 = 1.0967. Scaled to 1 ohm and a 30 kHz ripple-band edge they give the
thesis's normalised values.

.. list-table::
   :header-rows: 1

   * - Value
     - Ours
     - Reference thesis
     - Difference
   * - C1 and C3 (Table III.1)
     - 8.4685 uF
     - 8.462 uF
     - +0.077 %
   * - L2 (Table III.1)
     - 5.8181 uH
     - 5.814 uH
     - +0.071 %
   * - C1 over C3, g1 over g2 (Table III.2)
     - 1.4555
     - 1.4539 (1.057 pF over 0.727 pF)
     - +0.11 %

The plan quotes 1.4556 for the exact ratio, which the command gives as
1.4555 (1.45554). The difference moves none of the split errors below at
two decimals. The doubly terminated ladder has a DC gain of 0.5 (-6 dB).

Capacitor array
---------------

The six capacitors are built from 16 equal unit cells. To keep C1a, C1b,
C2a and C2b equal, each takes the same number of cells, and C3a and C3b
share the rest. Only three splits do that.

.. list-table::
   :header-rows: 1

   * - Cells of C1a, C1b, C2a, C2b
     - Cells of C3a, C3b
     - Ratio
     - Against 1.454
     - Against 1.4555
   * - 1
     - 6
     - 0.167
     - -88.54 %
     - -88.55 %
   * - 2
     - 4
     - 0.500
     - -65.61 %
     - -65.65 %
   * - 3
     - 2
     - 1.500
     - +3.16 %
     - +3.05 %

The 3 and 2 split is the one we draw. Its 3.16 % against the rounded 1.454 is
the figure of the reference thesis, Section IV. A unit cell of 15 by 15 um
is 339.9 fF by eq. IV.1 of the thesis (1.5 fF/um2 of area and 0.04 fF/um of
perimeter).

gm-C realisation
----------------

Each OTA drives a current ``Gm (vd1 - vd2)`` out of its outp and into its
outn. A node loaded by C on each side then integrates as
``dvd/dt = 2 i / C``.

.. list-table::
   :header-rows: 1

   * - OTA
     - Input 1
     - Input 2
     - Output
     - Element
   * - X1
     - vin
     - v1
     - v1
     - source resistor
   * - X2
     - v1
     - v3
     - vL
     - first half of the gyrator
   * - X3
     - vcm
     - vL
     - v1
     - second half of the gyrator
   * - X4
     - vL
     - vcm
     - v3
     - second half of the gyrator
   * - X5
     - vcm
     - v3
     - v3
     - load resistor

The node equations match the ladder's with R = 1/Gm and the inductor
current carried as ``vL Gm``, which gives ``C1 = 2 g1 Gm / w_e`` and
``C3 = 2 g2 Gm / w_e`` for the capacitance on each side, with
``w_e = 2 pi 30 kHz``. Node v1 carries C1a and C1b, vL carries C3a and
C3b, and v3 carries C2a and C2b.

The model is nodal and single-ended, with six node sides, so that a fault on
one side can be put in. Its parameters are the capacitance and an extra
conductance on each node side, and the Gm, the output conductance (on each
output) and the common-mode conductance of each OTA. The common-mode loop
is modelled as a conductance of 10 Gm on the output common mode, which only
matters when a fault breaks the symmetry. A test compares the model with the
transfer function of the passive RLC ladder, which it matches to 1e-6.

The ripple-band edge is the highest frequency at which the gain is no more
than 0.5 dB below its DC value, and the ripple is the largest gain minus
the smallest between 1 Hz and that edge. Note that the ripple can never
read below 0.5 dB by this definition, because the edge itself is 0.5 dB
down.

Results
-------

Every OTA has the same Gm, and the Gm is the one that puts the edge at
30 kHz.

.. list-table::
   :header-rows: 1

   * - Case, 15 um cells
     - Gm (nA/V)
     - Ripple (dB)
     - Attenuation at 100 kHz (dB)
   * - exact ratio (capacitors follow Gm)
     - any
     - 0.500
     - 33.67
   * - 3 and 2 split, MIM only
     - 59.10
     - 0.537
     - 33.89
   * - the same with 184 fF of devices on each node side
     - 73.02
     - 0.500
     - 33.35
   * - 150 fF on each node side, no output conductance
     - 70.45
     - 0.500
     - 33.44
   * - the same, 5 nS on each OTA output
     - 74.91
     - 0.500
     - 31.10
   * - the same, 10 nS on each OTA output
     - 80.34
     - 0.500
     - 28.64
   * - top plates of C1a and C3a shorted (DR-3)
     - 159.59
     - 0.500
     - 9.81

At a fixed Gm of 59.10 nA/V, 184 fF of device capacitance on each node
side moves the edge from 30.00 to 24.28 kHz, which is why the sizing must
add the device capacitance (DR-5). The plate short makes the response
monotonic, so its ripple reads exactly the nominal 0.5 dB and only the
attenuation row can catch it (DR-3).

The plan's node loss table is reproduced by this model with twice its
conductance on each side, to within 0.2 nA/V and 0.05 dB for the plan's
rows of 0, 2 and 5 nS. For example 4 nS a side gives 73.93 nA/V and
31.6 dB, against the plan's 74.0 nA/V and 31.6 dB for 2 nS. The plan's
loss g is therefore the term of the differential node equation
``(C/2) dvd/dt = i - g vd``. A conductance measured on one output must be
halved before it is set against that budget, or compared with the per-side
rows above.
