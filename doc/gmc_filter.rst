gm-C filter: output stage, load and start-up
=============================================

This note adds to the plan what a second review of it found about the
filter's output and its start-up bench. Of these parts only the output
buffer is built so far (see Output buffer below). The parts that build the
filter, its benches and its sizing take these rules as part of their
description, and the rows that they affect stay open in ``signoff/pending``
until they do.

Output load
-----------

The ladder's output is node v3, about 1.2 pF a side at the tuned Gm, held
only by X5 (2 Gm, about 148 nS a side). The switched-capacitor band-pass
that follows samples it at about 200 kHz. A 0.5 pF sampling capacitor a side
that is reset each cycle acts on average as 100 nS a side, and each sample
also takes 29 % of the node's charge. The ideal ladder in
``benches/studies/ladder_load.sp`` (run with ``ngspice -b``) gives:

.. list-table::
   :header-rows: 1

   * - Load on each output
     - DC gain
     - Edge (kHz)
     - Ripple (dB)
   * - none
     - 0.500
     - 30.0
     - 0.50
   * - 100 nS
     - 0.374
     - 28.4
     - 0.74
   * - 0.5 pF, fixed
     - 0.500
     - 27.1
     - 0.79
   * - 0.5 pF, Gm retuned to a 30 kHz edge
     - 0.500
     - 30.0
     - 0.79

Retuning cannot restore the ripple, because the load makes C2 about 40 %
larger than C1 and the ladder is no longer a Chebyshev ladder. The filter
therefore gets an output buffer on each side, inside ``gmc_filter``.

Rules for the buffer:

- Its output common mode is set by feedback to vcm. A source follower
  cannot do this. An NMOS follower (4/1 um, 2 uA) with its gate at 0.70 V
  sits 0.19 to 0.37 V below vcm over the six CI corners, and a PMOS follower needs a
  source above vdd at ss_hot, ss_cold and sf_cold
  (``benches/studies/second_review/follower_shift.py``). An NMOS-input
  unity-gain OTA on each side, or a fully differential buffer with its own
  CMFB to vcm, fits the 1.08 V supply.
- Its systematic common-mode error, its offset and its mismatch are sized
  into the same budgets as the OTAs. Its differential offset reaches the
  output with weight 1, where an OTA's has 0.5. The startup window for the
  common mode is 10 mV, and a 5-transistor buffer (4/1 um pair, 4/2 um
  mirror, 2 uA) already shows -5.1 mV at ss_cold to +7.2 mV at ff_cold of
  systematic error at vcm (``benches/studies/second_review/buffer_cm_error.py``),
  so the buffer is sized for that window with mismatch.
- Its bias comes from a stated source, and its current is taken at the
  corner where it is largest in the supply budget.
- Its wideband noise is sampled by the band-pass and folded into the band.
  The noise row (1 Hz to 30 kHz) does not see it, so the sampled noise of the
  buffer on its load is printed as a figure of its own.

Output buffer
-------------

Each side of the output is a two-stage NMOS-input OTA in unity gain, in the
cell ``out_buffer``. Its netlist is rendered from
``gmc_filter/templates/out_buffer.spice.j2`` at the sizes in
``gmc_filter/buffer.py``, into ``build/spice/out_buffer.spice`` by ``make``.

In the first stage the input device MI and the feedback device MF form a
pair on a tail of two bias units. MF's drain sits on the PMOS diode MD, and
MI's drain on the mirror device MM, node y. The second stage is the PMOS MO
against a sink of six bias units, and a MIM capacitor from y to the output,
with its bottom plate on the output, sets the loop's bandwidth. MO is sized so that y sits close to the diode
voltage, and both pair drains then see nearly the same voltage whatever the
supply. This is
what holds the common mode, because the kit's NMOS devices have a low output
resistance at any length, and a pair whose two drains sit at different
voltages carries a systematic offset of a few mV (see the five-transistor row
below). The pair's source follows the input, so its gate leakage and most of
its gate capacitance are bootstrapped.

Every current comes from NMOS units on ``vbn``, the gate of the bias cell's
reference diode at 100 nA. A unit is the same composite device as the
reference, six 2/5 um fingers in series, so that its lower fingers sit at the
reference's drain voltage and its current follows the reference within a few
percent. A single 2/5 um unit ran 20 to 40 % above the reference at its own
drain voltage. A side takes eight units, and both sides draw 1.63 to
1.66 uA. The cell contains no ideal element and
makes no PMOS bias. ``vcm`` is not used by this cell. The port stays so that
a buffer with its own common-mode loop can replace it.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - inp, inn
     - inputs, from v3 of the ladder, common mode at vcm
   * - outp, outn
     - outputs, ``outp`` follows ``inp`` and ``outn`` follows ``inn``
   * - vbn
     - gate of the bias cell's reference diode (six 2/5 um fingers in series, 100 nA)
   * - vcm
     - common-mode reference, not connected inside this cell
   * - vdd, vss
     - supply

.. list-table::
   :header-rows: 1

   * - Group, each side
     - Size (um)
   * - tail
     - two units on vbn
   * - pair MI, MF
     - 2/10
   * - PMOS diode MD and mirror MM
     - 3/4
   * - output MO
     - two units of 4.5/1
   * - output sink
     - six units on vbn
   * - Miller capacitor
     - one cap_cmim of 13 by 13 um (0.256 pF typical)

Choice of topology
~~~~~~~~~~~~~~~~~~

``PDK=ihp-sg13g2 python3 -m gmc_filter.buffer study --workers 3`` runs four
candidates at the six CI corners. Each corner's deck takes the operating
point with the inputs at vcm and at plus and minus 100 mV a side, the gain at
10 kHz on 0.5 pF a side (at the corner's MIM value), the input admittance and
a 10 mV step into outputs with no load, as they are while the sampler resets.
Room is the margin above vdss of every device whose gate is not on its drain.
The table gives the range or the worst value over the corners, with both
sides together for the supply.

.. list-table::
   :header-rows: 1

   * - Candidate
     - cm error at vcm (mV)
     - Gain at 10 kHz (dB)
     - Supply (uA)
     - Least room at vcm (mV)
     - Least room at 100 mV (mV)
     - Offset sigma (mV)
     - Step overshoot, no load (%)
   * - five_transistor (5T OTA a side, 4 tail units)
     - -2.67 to +3.91
     - -0.28 to -0.14
     - 0.82
     - 63 (MI, ss_hot)
     - -24 (MI, ss_hot)
     - 1.88
     - 5.8 to 6.3
   * - current_mirror (both pair drains on PMOS diodes, cascoded NMOS mirror)
     - -0.90 to +0.11
     - -0.03 to -0.02
     - 1.66
     - 33 (NMOS mirror, ff_hot)
     - 22 (MI, ss_hot)
     - 3.32
     - 23 to 10500
   * - miller (chosen)
     - +0.22 to +0.88
     - +0.002 to +0.008
     - 1.66
     - 62 (MM, ff_hot)
     - 39 (MF, ss_hot)
     - 2.22
     - 2.9 to 8.7
   * - differential (cross-connected pairs, CMFB to vcm)
     - -8.41 to -3.45
     - -0.62 to -0.36
     - 0.62
     - 21 (input pair, ff_hot)
     - -110 (input pair, ff_hot)
     - 1.89
     - 0.5 to 2.2

The five-transistor OTA has its input device's drain on the PMOS diode and
its feedback device's drain on the output. Its common-mode error therefore
follows the diode voltage against vcm and reaches +3.9 mV at ff_cold, where
vdd is 1.32 V, and its loop gain of about 40 leaves -0.14 to -0.28 dB. At
+100 mV its input device is in triode at ss_hot. The current-mirror OTA puts
both pair drains on diodes and meets the common mode, but half of its loop
runs through three mirror nodes. With no load on its outputs it overshoots a 10 mV step by 23 % at ff_hot,
812 % at ss_cold and about 10000 % at sf_cold, where it rings, and the sampler leaves the outputs
bare for 2.6 us of every 5 us. The differential buffer loads its
outputs with the output conductance of both pairs, so its gain is -0.36 to
-0.62 dB and its common mode -3.5 to -8.4 mV, and at 100 mV a side its input
pair carries 200 mV differential and the output misses the input by up to
31.6 mV. Its input devices are not bootstrapped, so their conductance is ten
times that of the others (0.15 nS at ff_hot) and their capacitance three
times (92 fF). Only its first sizing was run.

The two-stage OTA meets every target at every corner, so it is chosen. Its
output common mode is that of v3 plus 0.2 to 0.9 mV, which puts the filter's
output within -5.1 to +7.4 mV of vcm with v3's own error of -5.3 to +6.5 mV.
Its least room at 100 mV, 39 mV on the feedback device at ss_hot, is below
the 50 mV rule that the OTA keeps at vcm, where the buffer has 62 mV.

Figures at the corners
~~~~~~~~~~~~~~~~~~~~~~

``python3 -m gmc_filter.buffer table`` writes the chosen buffer's figures
into ``build/sizing/buffer_corners.csv``, and ``budget_rows()`` in
``gmc_filter/buffer.py`` returns them for the sizing's budgets. The loop time
constant is the Miller capacitor over the gm of the input device, the load
time constant 0.5 pF (at the corner's MIM value) over the gm of both MO
units. The input conductance and capacitance are those of one input. The
offset sigma is analytic, from the threshold, current-factor, width and
length sigmas that the kit's mismatch library gives (read from
``sg13g2_moslv_mismatch.lib`` and checked against how
``sg13g2_moslv_mod_mismatch.lib`` applies them), for the pair and the PMOS
mirror of both sides. No Monte Carlo run of the buffer has been made yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (uA)
     - cm error (mV)
     - Gain at 10 kHz (dB)
     - Loop tau (ns)
     - Load tau (ns)
     - gin (nS)
     - cin (fF)
     - Offset sigma (mV)
   * - tt
     - 1.64
     - +0.43
     - +0.004
     - 113
     - 32
     - 0.002
     - 26.8
     - 2.17
   * - ss_hot
     - 1.65
     - +0.88
     - +0.008
     - 166
     - 45
     - 0.001
     - 27.7
     - 2.22
   * - ff_cold
     - 1.64
     - +0.22
     - +0.002
     - 80
     - 23
     - 0.005
     - 26.3
     - 2.13
   * - ss_cold
     - 1.63
     - +0.31
     - +0.003
     - 102
     - 28
     - 0.001
     - 26.6
     - 2.15
   * - ff_hot
     - 1.66
     - +0.85
     - +0.007
     - 132
     - 37
     - 0.013
     - 27.9
     - 2.21
   * - sf_cold
     - 1.64
     - +0.27
     - +0.002
     - 92
     - 26
     - 0.001
     - 26.5
     - 2.15

The input conductance at ff_hot, 0.013 nS, is 0.010 % of the OTA's Gm there, and
the input capacitance adds 1.2 to 1.5 % to v3 (``python3 -m gmc_filter.budgets supply``). The later models can take the
buffer's gain as 0 dB within 0.01 dB.

Testbench
~~~~~~~~~

``xschem/buffer_tb.sch`` places two buffers on the same inputs around the
symbol ``xschem/out_buffer.sym``. The first has 0.5 pF on each output, and
an ammeter in series with its ``inp`` and its supply. The second drives the
switched load: ideal bench switches reset each 0.5 pF to vcm and connect it
to its output for the last 2.4 us of every 5 us. A bench stand-in for the
bias cell, an ideal 100 nA from vdd into a copy of the reference diode on ``vbn``, is drawn
apart so that the bias cell can replace it. The control script in the
schematic prints the figures below with the inputs at vcm, then runs a
transient of 50 us at a fixed 5 ns step with 10 kHz at 400 mVppd
differential and writes the waveforms. ``benches/buffer_bench.py``
assembles and runs the deck at one corner (with 0.5 pF at the corner's MIM
value), and judges the held samples from 0 to 50 us with
``benches/held_samples.py``. The run fails when the fixed-load copy misses
the input by more than half its peak, because a dead buffer leaves both
copies at vcm and would read a perfect settling error.

Half a period of the input is enough. The held error follows the input's
slope, so it is largest at the zero crossings (0.747 % at tt) and smallest
at the crests (0.044 %), and the two sides of the bench are the same, so
each sample of the second half period mirrors one of the first. The first
sample, at 5 us, already agrees with the sample one period later to within
5e-5 percentage points. We checked the short record once against the long
one it replaced (110 us at a 2 ns step, samples from 10 to 110 us), both
run with ``benches/buffer_bench.py`` at tt:

.. list-table::
   :header-rows: 1

   * - Record
     - held_error_pct
     - settling_error_pct
     - settling_tau_ns
     - CPU (s)
   * - 110 us at 2 ns
     - 0.747396
     - 0.0031776
     - 24.70
     - 123
   * - 50 us at 5 ns
     - 0.747395
     - 0.0031774
     - 23.74
     - 23

The fitted time constant moves by 4 %, and re-fitting the long run's crest
window on grids shifted by a fraction of a step moves it by as much
(22.6 to 24.7 ns at 2 ns, 22.2 to 25.9 ns at 5 ns), so it is a rough figure
at either step. At a 10 ns step the fit jumped across the 1 % band where the
error crosses zero and read 441 ns, so ``settling_tau`` also ends its fit at
the first change of sign.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``cm_error_mv``
     - output common mode of the fixed-load copy minus vcm, inputs at vcm
   * - ``gain_10k_db``
     - differential gain at 10 kHz on 0.5 pF
   * - ``cin_ff``, ``gin_ns``
     - capacitance at 10 kHz and conductance at 10 Hz of one input
   * - ``supply_ua``
     - supply current of one buffer (both sides), without the stand-in
   * - ``held_error_pct``
     - largest error of the held samples against the input, in % of its peak
   * - ``settling_error_pct``
     - largest error of the held samples against the fixed-load copy
   * - ``settling_tau_ns``
     - time constant fitted to the error against the fixed-load copy in the
       window that ends on the first crest

The figures below come from ``signoff sim signoff/gmc_filter.toml buffer
--schematic`` on the sources of commit 242d458, which runs the runner at each corner
through the project's own stretch rows ``buffer_*``.

.. list-table::
   :header-rows: 1

   * - Corner
     - held_error_pct
     - settling_error_pct
     - settling_tau_ns
   * - tt
     - 0.75
     - 0.0032
     - 23.7
   * - ss_hot
     - 1.10
     - 0.0036
     - 30.7
   * - ff_cold
     - 0.53
     - 0.0029
     - 21.9
   * - ss_cold
     - 0.67
     - 0.0035
     - 24.5
   * - ff_hot
     - 0.89
     - 0.0030
     - 27.6
   * - sf_cold
     - 0.60
     - 0.0032
     - 23.1

The held error against the input is the buffer's phase lag at 10 kHz, about
2 pi times 10 kHz times the loop time constant. Against the fixed-load copy
the held samples are within 0.004 %, far inside the 0.5 % of the
``sampled_error_pct`` row. When the load connects, it shares charge with the
output, and MO, whose gate follows the output through the Miller capacitor,
supplies the charge with a time constant near the load time constant. The
first stage meanwhile charges the Miller capacitor, so the error overshoots
(by 18 % of the step at tt) and returns with the loop time constant. At tt the
error is below 0.04 mV 1.4 us after the load connects. The fitted
``settling_tau_ns`` covers the fast part only and ends where the error
crosses zero. At tt it reads 23.7 ns against 31.7 ns for 0.5 pF over the gm
of the output devices (a ratio of 0.75), and the test that compares the two
within 20 % is a listed miss. It runs on one 5 us switching period of the
real buffer at tt that ends on the crest window, not on the whole bench.

The buffer's sampled noise on its load is not computed yet.

Load on the benches
-------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Load on each output
   * - response, noise, tuning_sweep
     - 0.5 pF to vss
   * - thd
     - 0.5 pF to vss. A switched load puts its kicks on the 19th to 21st
       harmonics of 10 kHz, so the THD of a healthy follower pair counted
       to the 25th harmonic reaches 0.8 to 2.1 % over four corners
       (``benches/studies/second_review/switched_load_thd.py``).
   * - startup
     - 0.5 pF to vss
   * - a switched-load transient at the CI corners
     - 0.5 pF reset to vcm every 5 us, held 2.4 us; prints the error of the
       held samples against the unloaded output

The reconstruction use of the block drives whatever follows the band-pass,
which is not named yet. Its load goes under the ports when it is known, and
the benches run at the worse of the two loads.

Ports of gmc_filter
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - input
     - differential input, common mode at vcm
   * - voutp, voutn
     - output
     - buffered differential output, common mode at vcm, for 0.5 pF a side
       sampled at 200 kHz
   * - vtune
     - input
     - tuning voltage, 0 to 1.2 V, set at the operating supply and
       temperature and held steady. The block holds no tuning loop, and a
       vtune held from other conditions does not keep the edge within 1 %
       of 30 kHz.
   * - vcm
     - input
     - common-mode reference, 0.70 V. Its source must sink the bias cell's
       divider current (bias note, Circuit).
   * - ibias
     - input
     - 100 nA into the bias cell's reference diode (counted in the supply
       current on the benches)
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground, also the guard rings and the capacitor bottom plates

Start-up bench
--------------

With no differential input, the start-up bench passes a filter whose X2
common-mode loop hangs with both vL nodes at vss. The vL attenuators of X3
and X4 are then cut off, X4 and X5 still hold v3 at vcm, and the
differential output sits at its healthy final value of zero. The bench
therefore works as follows.

- A 200 mV differential DC input is applied through the vdd ramp. The
  healthy final output is then about 100 mV differential, and a hang that
  breaks the path from v1 to v3 gives zero.
- The expected final value is not taken from an operating point. A block
  with two DC states can give the hung one from the default start, as the
  latching toy ladder in ``benches/studies/second_review`` shows (the default
  operating point gives 0 V, the one with the vL common mode set near vcm
  gives 98.5 mV). It is the response bench's low-frequency gain times the
  input, plus the output at zero input.
- At the end of the transient the common modes of v1, vL and v3 are printed
  and must each be within 10 mV of vcm.
- A DC input alone cannot see a vL common mode stuck off vcm but not at a
  rail, because the DC gain depends only on the ratio of the OTAs' Gm. After
  settling, the input steps by 200 mV and a few points of the step response
  are compared with the prediction from the tuned AC response.
