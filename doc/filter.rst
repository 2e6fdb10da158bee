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

Response on the schematic
-------------------------

The filter is drawn in ``xschem/gmc_filter.sch``: five OTAs wired as in the
table above, the bias cell, the output buffer and the capacitor array at the
21 um unit cell of the sizing. ``make`` netlists it and joins it with the
cells it uses into ``build/spice/gmc_filter.spice`` (``gmc_filter/netlist.py``).

The response testbench, ``xschem/gmc_filter_response_tb.sch``, loads each
output with 0.5 pF to vss and draws ibias (100 nA) from vdd, so the bias
current counts in the supply current. ``benches/filter_bench.py`` runs it
in three steps:

1. The circuit is solved once with vtune at 0.6 V, and the common mode of
   each ladder node pair (v1, vL, v3) is compared with vcm. A pair more than
   15 mV off is given a ``.nodeset`` at vcm and the point is solved again.
   A point still off fails the run, because a latched ladder would otherwise
   give every AC figure of its hung state.
2. The solution of that checked point is the starting guess (``.nodeset``
   on every node) of the bench's own run. Without it every op of the filter
   falls back to gmin stepping. Two trial runs of the response deck at tt
   on the netlist of commit 3068c40 took 120 s without the starting guess
   and 19 s with it (the trial decks are not kept).
3. The bench bisects vtune between 0 and 1.2 V in 13 steps for a 30 kHz
   edge (``benches/filter_tune.ctl``), then measures the response from 1 Hz
   to 200 kHz at 200 points a decade, the supply current and the output
   offset with the inputs at vcm, and the PSRR at 1 kHz. When no vtune in
   range reaches 30 kHz, every figure is taken at the end of the range that
   came nearest, so the edge row fails with its real error. The common
   modes are printed after every op, and the tuned point fails the run when
   one is more than 15 mV off vcm.

The edge and ripple measurement was compared with the synthesis model on an
ideal behavioural ladder with the same ports (``tests/test_filter_bench.py``).
The edge agrees within 0.5 % and the ripple within 0.02 dB.

The figures below come from ``signoff run signoff/gmc_filter.toml`` on
commit 3068c40, on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - vtune (V)
     - Edge error (%)
     - Ripple (dB)
     - Attenuation at 100 kHz (dB)
     - Supply (uA)
   * - tt
     - 0.377
     - -0.002
     - 0.511
     - 33.63
     - 30.28
   * - ss_hot
     - 0.515
     - +0.024
     - 0.500
     - 32.73
     - 28.48
   * - ff_cold
     - 0.302
     - -0.004
     - 0.500
     - 33.57
     - 39.64
   * - ss_cold
     - 0.453
     - +0.020
     - 0.529
     - 33.78
     - 26.51
   * - ff_hot
     - 0.297
     - +0.016
     - 0.500
     - 31.51
     - 32.50
   * - sf_cold
     - 0.411
     - -0.048
     - 0.532
     - 33.83
     - 28.96

Every binding row of the response bench is met on the schematic at the six
corners. The attenuation is lowest at ff_hot, where the gate leakage of the
attenuators loads the nodes most (the node loss budget of the OTA note).
The nodes' common modes sit within 1.2 mV of vcm at tt, ss_hot and sf_cold,
5.4 mV at ss_cold and 8.5 mV at ff_hot, against the 15 mV window.

The 30 mismatch samples at tt (signoff's fixed seeds 1 to 30) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Row
   * - Ripple (dB)
     - 0.504
     - 0.604
     - at most 1
   * - Edge error after tuning (%)
     - -0.040
     - +0.047
     - within 1
   * - Attenuation at 100 kHz (dB)
     - 33.05
     - 34.25
     - at least 25
   * - PSRR at 1 kHz (dB)
     - 45.5
     - 82.3
     - at least 40 (stretch)
   * - Output offset (mV)
     - -123.6
     - +91.3
     - mean plus 3 sigma within 40 (stretch)

The offset is the miss. Its sigma over the 30 samples is 43.1 mV, so the
mean plus 3 sigma reads 135 mV against 40 mV. The offset budget in
``gmc_filter/budgets.py`` (``python3 -m gmc_filter.budgets offset``) gives a
sigma of 46.5 mV at tt by analysis, within 8 % of the samples. By group it is
34.5 mV from the attenuators, 21.9 mV from the pairs, 21.3 mV from the
followers and 6 mV from the loads, CMFB and buffer together. Most of the
attenuators' share comes from the kit's spread of width on the 0.15 um
devices. The 30 mV target of the plan needs about a third of today's
sigma, so this is a change of the OTA's channel, not of a single device.
The PSRR is only meaningful with mismatch, because the nominal netlist is
symmetric (it reads 165 to 196 dB).

Tuning range
------------

``xschem/gmc_filter_tuning_sweep_tb.sch`` measures the edge at 13 values of
vtune from 0 to 1.2 V, each from the same checked start. These figures come
from ``signoff sim signoff/gmc_filter.toml tuning_sweep --schematic`` on
commit 09d58ee.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge at 0 V (kHz)
     - Edge at 0.6 V (kHz)
     - Edge at 1.2 V (kHz)
     - Largest common-mode error (mV)
   * - tt
     - 0.17
     - 75.0
     - 140.9
     - 38
   * - ss_hot
     - 2.26
     - 38.1
     - 69.4
     - 28
   * - ff_cold
     - 0.15
     - 135.8
     - 239.9
     - 176
   * - ss_cold
     - 0.002
     - 64.1
     - 147.0
     - 209
   * - ff_hot
     - 11.36
     - 68.0
     - 98.3
     - 47
   * - sf_cold
     - 0.006
     - 80.2
     - 149.7
     - 78

Both tuning rows hold with room: the edge at 0 V is at most 11.4 kHz
(ff_hot) against 27 kHz, and at 1.2 V at least 69.4 kHz (ss_hot) against
33 kHz. Note that the nodes' common modes leave vcm at the ends of the
range, by up to 50 mV above 0.8 V and by up to 209 mV at ss_cold near
vtune = 0, where the tails carry a few nA and the CMFB has no current to
work with. The filter is never tuned there (the tuned vtune is 0.30 to
0.52 V), but a bench that runs at the ends, such as the start-up bench
with vtune held, must expect it.

Distortion
----------

``xschem/gmc_filter_thd_tb.sch`` drives the filter with 400 mVppd
differential at 10 kHz (100 mV on each side, in opposite phase about vcm),
with 0.5 pF on each output. ``benches/filter_bench.py`` checks the
operating point and tunes vtune as it does for the response bench. The deck
then runs a transient for 4 periods of settling and 8 recorded periods, with
the step held at 0.5 us (200 points a period), and ngspice's ``linearize``
puts the differential output on that grid. The deck writes 1600 points,
starting one step after the settling periods, because ngspice keeps no point
before the start of the record and the first point of ``linearize`` is off
by about 2e-4 of the amplitude. The transient runs 4 steps past the record
for the same reason at its end.

``benches/fft.py`` reads the record and fails unless it holds a whole
number of periods at equal steps. Because the record is coherent, a
rectangular window puts harmonic k on bin 8k of the FFT with no leakage.
THD is taken from harmonics 2 to 9. The script also fails when the last two
periods differ by more than 1e-4 of the fundamental's amplitude, so a record
that has not settled is never read.

These figures come from ``signoff sim signoff/gmc_filter.toml thd
--schematic`` on commit 900f897.

.. list-table::
   :header-rows: 1

   * - Corner
     - vtune (V)
     - Output amplitude (mV)
     - THD (%)
     - HD3 (dB)
     - Settling of the last period
   * - tt
     - 0.377
     - 92.2
     - 0.282
     - -51.0
     - 3.6e-7
   * - ss_hot
     - 0.515
     - 89.6
     - 0.136
     - -57.3
     - 2.8e-7
   * - ff_cold
     - 0.302
     - 91.4
     - 0.595
     - -44.5
     - 4.3e-7
   * - ss_cold
     - 0.453
     - 92.9
     - 0.345
     - -49.2
     - 2.7e-7
   * - ff_hot
     - 0.297
     - 86.4
     - 0.205
     - -53.8
     - 4.2e-7
   * - sf_cold
     - 0.411
     - 92.6
     - 0.425
     - -47.4
     - 3.1e-7

The THD row (at most 1 %) is met at the six corners on the matched
schematic, with the least room at ff_cold (0.595 %). The third harmonic is
the largest at every corner. The even harmonics read -152 to -162 dB, which
is the numerical floor of a symmetric netlist. Mismatch leaves part of each
side's second harmonic uncancelled, and at ff_cold some mismatch samples
fail the 1 % row. In ``signoff sim signoff/gmc_filter.toml thd --schematic
--corner ff_cold --samples 10`` on commit 5f00f58, one sample of ten read
1.58 % (second harmonic -36.7 dB) and the others 0.60 to 0.95 %. The Monte
Carlo in CI does not measure THD. As the plan expects, the distortion
sits at the cold corners, where the tuned tails are smallest and the pairs
run at the highest gm/ID. The sizing's fit of one OTA's DC transfer
(``HD3 %`` in the tables of ``gmc_filter/ota.py``) gives 0.12 to 0.68 %
over the same corners, 0.8 to 1.2 times the filter's THD.

A corner costs about 26 s of CPU (155 s for the six corners, 84 s of wall
time on 2 cores). The record was checked twice:

* ngspice's own ``fourier`` runs in the same deck on the last period of the
  transient, with harmonics 2 to 9. It reads 0.2817 % at tt against 0.2817 %
  from ``benches/fft.py``, and agrees within 0.001 percentage points at the
  other corners.
  ``tests/test_fft.py`` repeats the comparison at tt within 2 %.
* ``python3 benches/studies/thd_record.py tt ff_cold`` runs the deck again
  with twice the record (16 periods) at half the step (400 points a period).
  It read 0.2815 % at tt and 0.5942 % at ff_cold, against 0.2817 % and
  0.5947 % from the bench, so the bench reads 0.09 % (relative) high at both
  corners. The study ran outside CI on commit 900f897 and took 166 s of CPU
  for the two corners.

The attenuator fault
--------------------

The planted fault ``tests/faults/attenuator_m2_half.patch`` draws M2 of
every attenuator (the five OTAs and the bias cell's replica channel) at the
width of M1. The attenuator's gain rises by about 1.6, so the filter tunes
to a lower vtune and about half the tail current, and each pair sees a
larger swing at a higher gm/ID. ``signoff run signoff/gmc_filter.toml --only
faults`` planted it and ran the thd bench at the six corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - vtune (V)
     - THD with the fault (%)
     - Without (%)
     - One OTA's HD3 with the fault, by the sizing (%)
   * - tt
     - 0.303
     - 1.22
     - 0.28
     - 1.40
   * - ss_hot
     - 0.377
     - 0.50
     - 0.14
     - 0.48
   * - ff_cold
     - 0.252
     - 2.64
     - 0.59
     - 3.17
   * - ss_cold
     - 0.388
     - 1.63
     - 0.34
     - 1.86
   * - ff_hot
     - 0.139
     - 0.75
     - 0.20
     - 0.73
   * - sf_cold
     - 0.351
     - 1.89
     - 0.42
     - 2.24

The fault fails the THD row at four corners (tt, ff_cold, ss_cold and
sf_cold), so signoff's faults check catches it. The last column is the
sizing's HD3 of one OTA for the ``attenuator_m2_half`` candidate, which is
the chosen design with the same change. It comes from ``size_all`` on that
candidate and on the chosen design at the six corners, the two tables that
``python3 -m gmc_filter.ota study`` prints for them (the rest of the
study was not run for this note). The prediction is 1.0 to 1.2 times the
bench's THD and finds the same four failing corners.

Start-up
--------

``xschem/gmc_filter_startup_tb.sch`` is tuned from the checked operating
point with vdd steady, as the response bench is. The same run then takes
the expected final output, the tuned gain at 10 Hz times the 200 mV
differential input plus the output at zero input, and runs a transient to
12 ms in which vdd and the bench's ibias ramp from 0 in 10 us at that vtune,
with the 200 mV input applied throughout. The transient runs with gear
integration and a reltol of 1e-4, because with the default trapezoidal
steps it stalled on the bias reference's node (ibias), which charges slowly
through its long diode stack. ``benches/startup.py`` reads the waveforms
and prints ``startup_ms``: from vdd at 90 % until the output common mode
stays within 10 mV of vcm and the differential output within 5 mV of its
expected value. An output that never settles reads the end of the record.
The run fails when v1, vL or v3 ends more than 15 mV from vcm, and the
message says whether the pair sits at a rail (a latched ladder) or inside
the supply with a common-mode offset.

``tests/test_startup.py`` runs the bench on two small circuits. The ideal
ladder with its output woken through a 2 ms time constant settles where
the hand calculation puts it, and the latching ladder of the response
bench's tests, whose checked operating point is healthy but whose vL loop
latches at vss when vdd starts from zero, fails as latched.

These figures come from ``signoff sim signoff/gmc_filter.toml startup
--schematic`` on the sources of commit c5e81c0 (138 s of wall time
for the six corners on 2 cores).

.. list-table::
   :header-rows: 1

   * - Corner
     - Expected output (mV)
     - startup_ms
   * - tt
     - 97.0
     - 0.081
   * - ss_hot
     - 93.3
     - 0.078
   * - ff_cold
     - 97.1
     - 0.080
   * - ss_cold
     - 98.0
     - 0.079
   * - ff_hot
     - 89.9
     - 11.99 (never settles)
   * - sf_cold
     - 98.0
     - 0.079

The filter starts in about 80 us wherever it settles. At ff_hot the
differential output settles 0.7 mV from its expected value, but with the
200 mV input the output common mode ends 10.3 mV from vcm, just outside
the row's 10 mV, and v1, vL and v3 end 9.5 to 9.8 mV off. The row is
therefore missed at ff_hot on a static common-mode shift, not on the
start-up time. The same shift at zero input is 6.2 mV on the ladder nodes
(the response bench), so the 200 mV input adds about 3.5 mV.

The filter is only ever tuned to 0.30 to 0.52 V, but the tuning sweep
showed the node pairs leaving vcm near the ends of the range, so the bench
was also run with vtune held at 0 and at 1.2 V at tt
(``python3 benches/studies/startup_range.py tt`` on commit c5e81c0, after
the bench's own run at tt, 41 s of CPU). These figures are not rows.

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - startup_ms
     - Expected output (mV)
     - End output (mV)
     - End common modes of v1, vL, v3 (mV)
   * - 0
     - 4.67
     - 66.1
     - 61.3
     - +4.9, -3.6, +3.5
   * - 1.2
     - fails
     - 94.5
     -
     - +43.4, +43.5, +44.4

At vtune 0 the tails carry a few nA, the edge is near 0.2 kHz, and the
start-up takes 4.7 ms, with the output 4.7 mV from its expected value at
the end, just inside the 5 mV window. At 1.2 V the filter starts, but the
three node pairs end 43 to 44 mV above vcm, as the tuning sweep found at
that end, so the bench fails on the 15 mV window.

Switched load
-------------

``xschem/gmc_filter_switched_load_tb.sch`` holds two copies of the filter
on the same sources and vtune. ``xdut`` has a fixed 0.5 pF a side and is the
one that the bench tunes and whose operating point it checks; ``xheld``
drives 0.5 pF a side that ideal bench switches reset to vcm and reconnect
for the last 2.4 us of every 5 us, as the sampler does. Each copy has its
own 100 nA ibias source. After 10 us of settling the deck records half a
period of the 400 mVppd, 10 kHz input (ten held samples, at a 50 ns step),
because the two sides are symmetric and the second half period mirrors the
first. ``benches/held_samples.py`` finds each connected window on the
connect switch's own control waveform and takes the sample the measured
fall time plus 10 ns before the control starts to fall, so a late first
period or a slow edge is handled. ``sampled_error_pct`` is the largest
difference of the held samples from the fixed copy, in % of the fixed
copy's peak in the record. The run fails when the fixed copy's peak is
below a quarter of the input's (a dead filter) or the record holds the
wrong number of samples.

These figures come from ``signoff sim signoff/gmc_filter.toml
switched_load --schematic`` on the sources of commit c5e81c0 (195 s of wall
time for the six corners on 2 cores, about 55 s of CPU a corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - sampled_error_pct
     - Fixed copy's peak (mV)
   * - tt
     - 0.010
     - 95.0
   * - ss_hot
     - 0.005
     - 91.9
   * - ff_cold
     - 0.010
     - 93.9
   * - ss_cold
     - 0.019
     - 95.8
   * - ff_hot
     - 0.024
     - 88.1
   * - sf_cold
     - 0.008
     - 95.4

The stretch row (at most 0.5 %) is met at every corner with twenty times
room. Two weaknesses stay. A corner costs about 55 s of CPU against the
50 s that the plan gives it, because the switch edges hold the step at
50 ns (a 250 ns step read 0.224 % at tt against 0.010 %, and no step below
50 ns was tried). With only 10 us of settling the record holds the fixed
copy's first crest, 95.0 mV at tt against 92.0 mV once settled, so the
percentage reads about 3 % low.
