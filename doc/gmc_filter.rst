gm-C filter: output stage, load and start-up
=============================================

This note adds to the plan what a second review of it found about the
filter's output and its start-up bench. None of it is built yet. The parts
that build the filter, its benches and its sizing take these rules as part of
their description, and the rows that they affect stay open in
``signoff/pending`` until they do.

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
     - tuning voltage, 0 to 1.2 V
   * - vcm
     - input
     - common-mode reference, 0.70 V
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
