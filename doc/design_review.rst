Design review
=============

Each row is a fault that a review of the plan found before the part was
built, with the case that shows it, how bad it is, what we changed (or why
we did not), and the test or run that shows it gone. "Not built yet" means
that no test covers the row today, and the row stays open in
``signoff/pending`` through the part it belongs to.

First review of the plan
------------------------

The first review saw only the requirements and the plan. It worked its
cases with hand calculations, numpy models of the ladder and short ngspice
runs of single input paths. No whole OTA, CMFB or layout was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - DR-1
     - The first CI estimate came to 124 CPU minutes (142 with the fault
       rebuilds), 62 to 71 minutes on 2 cores, because every bench tuned
       on its own and nine corners ran.
     - CI refuses every landing
     - Tune once per ngspice run and do every analysis at that vtune. The
       Monte Carlo rows share the 30 samples of the response bench. Six
       corners run in CI, the other crossings once outside it.
     - The note on CI time holds a whole ``.ci/run`` on a clean clone
       pinned to 2 cores (``taskset -c 0,1``) on commit 6a81729: 13.2
       minutes of wall time with the thd bench and the attenuator fault,
       after the unit tests came down from 9.1 to 2.0 minutes and the
       buffer bench from 6.2 to 1.3. With the budgets of the parts not
       built yet the whole comes to about 40 minutes on the schematic.
   * - DR-2
     - The attenuator fault (M2 at half width) raises the retuned third
       harmonic of X1 only 3.5 to 5.4 times, so the filter may still read
       0.3 to 0.5 % THD with the fault. Only ff_cold comes near 1.5 %.
     - The planted fault may not be caught
     - M2 is drawn at twice the width of M1 at the same length, so half
       width is a legal device. The sizing predicts the faulted THD at
       every corner and the faulted thd bench is run before the sizing is
       frozen. If no corner fails, the fault is a listed miss. The pairs
       are never moved toward weak inversion to catch it.
     - Signoff's faults check runs ``attenuator_m2_half`` and the fault
       fails the THD row at tt, ff_cold, ss_cold and sf_cold (2.64 % at
       ff_cold). The sizing's faulted candidate predicts the same four
       corners, 1.0 to 1.2 times the bench's THD (the filter note, The
       attenuator fault). The sizing test against the thd bench at tt is
       not written, because it would add a faulted sizing run and a thd
       run (about 45 s) to the unit tests, which must stay within 4
       minutes.
   * - DR-3
     - With the top plate of C1a joined to that of C3a and Gm retuned,
       the response is monotonic, so the ripple read to the -0.5 dB edge
       is 0.50 dB by construction while the attenuation at 100 kHz falls
       to 10 to 23 dB.
     - The planted fault is not caught by its named row
     - The ripple entry stays as named and becomes a listed miss if it
       survives. A second entry holds the same patch against
       ``attenuation_100k_db``. The edge and ripple definitions stay.
     - With Gm retuned, the shorted ladder reads 0.50 dB of ripple and
       9.8 dB of attenuation at 100 kHz (``python3 -m gmc_filter.synthesis``).
       ``tests/test_synthesis.py`` asserts a ripple within 0.02 dB of
       0.50 dB and an attenuation below 25 dB. The faults check on both
       entries is not built yet.
   * - DR-4
     - At ss_hot with MIM wcs the pair gate sits near 0.65 V and needs
       about 0.59 V of gate-source voltage, so the tail gets 0.1 V or less
       and Gm tops out near 5.2e-8 A/V against 6.6e-8 needed (edge at most
       23.5 kHz). At sf_cold the level shift is 0.47 to 0.53 V.
     - Breaks ``vtune_v`` and ``edge_error_pct``
     - The pair is sized from THD and headroom together (about 0.5 um by
       20 um). Followers run at 0.2 uA or more with long narrow devices.
       The tail is a single device unless the stack table allows a
       cascode. The sizing computes every branch's stack at every corner
       and fails below 50 mV above saturation.
     - ``python3 -m gmc_filter.ota check`` takes the OTA's operating
       point at the tuned tail current at every CI corner and fails below
       50 mV above vdss. In the sizing study of the OTA note (section
       Sizing) the chosen design keeps every watched device above 50 mV
       (51 mV at the least, the PMOS cascode at ss_hot), with the tail at
       69 mV or more (``margin_tail`` in the study's ss_hot log).
       ``tests/test_ota.py``
       tests the rule at 49 and 51 mV. ``diff_pair`` is drawn and signed
       off near the pair of the fix. The response bench is not built yet.
   * - DR-5
     - Each attenuator input adds about 92 fF, so each node carries about
       184 fF more than its MIM (18 % of C1, 27 % of C3). At fixed Gm the
       edge falls from 30.5 to 24.6 kHz. A model of MIM and wiring alone
       misses by 24 %, and one without the OTA output conductance misses
       the edge by 1.6 % at 40 dB OTA gain and 3.4 % at 34 dB.
     - The cross-check fails a correct filter and Gm is sized wrong
     - An ota_ac bench measures input and output capacitance and output
       conductance at the tuned bias, and sizing and the cross-check add
       them to every node. Gm centres near 7.4e-8 A/V. The 2 % and 0.5 dB
       limits stay.
     - At a fixed Gm, 184 fF on each node side moves the edge from 30.00
       to 24.28 kHz (``python3 -m gmc_filter.synthesis``).
       ``tests/test_synthesis.py`` asserts that this case lowers the edge
       by 15 to 25 %, that a model without the device capacitance misses
       it by more than 2 %, and that 5 nS of output conductance moves the
       tuned Gm by more than 2 %. The sizing moves the Gm target from the
       MIM alone to the MIM plus the OTA's own loads (115.6 to 124.8 nA/V
       at tt on 21 um cells, in the OTA note, section Chosen design). The
       ota_ac bench measures the same capacitances and conductances.
       ``tests/test_ota_benches.py`` compares its node loss with the
       sizing's at six corners (within 20 %), and at tt compares the
       integrator bench's DC gain with 2 Gm / gout (within 1 dB) and its
       unity-gain frequency with 2 Gm / (2 pi C) (within 10 %), taking Gm
       from the gm_vd bench and gout and the output capacitance from
       ota_ac. The cross-check at tt on the extracted netlist is not built
       yet.
   * - DR-6
     - Five OTAs add 2.29 times the noise of one, the kit's attenuation is
       6.3 to 6.8 rather than 5.4, and one input path alone gives
       498 uVrms at tt, so the filter comes to about 1 mVrms.
     - Breaks the noise stretch row
     - An analytic estimate by the method of the noise paper. The unit
       cell and Gm are chosen for the best noise that the area row allows,
       with the array over the OTAs. The row stays printed as unmet with
       its best figure if it cannot be met.
     - Not built yet (``gmc_filter/noise.py`` against ``.noise`` at tt and
       ss_hot, within 2 dB).
   * - DR-7
     - The level shifters alone give an output offset sigma of 14.4 mV
       (eight 1 by 10 um PMOS devices per OTA, weight 0.5, five OTAs), so
       3 sigma is 43 mV, and 30 samples exceed 40 mV for half of the seeds.
     - Breaks the offset stretch row
     - A mismatch budget in the sizing with the kit's Pelgrom
       coefficients, the ladder weights and the kit's attenuation, aiming
       at 30 mV for 3 sigma, with long followers.
     - The budget is built (``python3 -m gmc_filter.budgets offset``).
       ``tests/test_offset_budget.py`` compares its sigma at tt with a
       30-sample Monte Carlo of the whole filter (46.5 against 43.1 mV,
       within 25 %), and that of one level shifter and one attenuator with
       200-sample Monte Carlo runs of the device pairs (within 15 %). The
       row itself is not fixed: 3 sigma is 136 to 149 mV over the corners
       against the 30 mV aim, and ``offset_mv`` is missed (the filter note,
       section Response on the schematic).
   * - DR-8
     - A 3-cell capacitor in a 4 by 4 array cannot have its centroid at
       the centre. The best is 1/6 pitch off in x and in y, so a placer
       test that demands zero offset fails.
     - Costs time
     - The generator prints each capacitor's centroid offset, and the a
       and b halves are mirror images about the array's vertical centre
       line.
     - ``tests/test_cap_array.py`` reads the centroids back from the GDS
       (at most 1/6 pitch, a and b mirrored) and fails a case with two
       cells swapped.
   * - DR-9
     - The machine sets ``PDK=sky130A`` and the kit's ``.spiceinit`` builds
       its model and OSDI paths from ``$PDK_ROOT/$PDK``, so a plain
       ngspice run cannot open ``psp103.osdi``.
     - Every simulation outside signoff stops
     - The Makefile, ``.ci/run`` and ``sim/ngspice.py`` set or check
       ``PDK=ihp-sg13g2`` and look for ``psp103.osdi`` before any
       simulation.
     - ``tests/test_ngspice.py``: a run and ``make kit`` with ``PDK=nokit``
       exit non-zero and name the missing file.

Second review of the plan
-------------------------

The second review read the plan and the specification and simulated
nothing. We ran the shortest case that shows each fault. The changes that
follow from it are in the note gm-C filter: output stage, load and
start-up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - SR-1
     - The output is the bare ladder node v3. A 0.5 pF sampling capacitor a
       side reset at 200 kHz drops the DC gain from 0.500 to 0.374 and the
       edge to 28.4 kHz. Even as a fixed 0.5 pF it leaves 0.79 dB of ripple
       after Gm is retuned to a 30 kHz edge. No bench has a load, so every
       row passes while the filter fails in its use. The case holds.
     - Breaks the filter in its application
     - Output buffers inside ``gmc_filter`` with their common mode set by
       feedback, the band-pass load stated under the ports, and 0.5 pF on
       every filter bench. The buffer ``out_buffer`` is built, a two-stage
       unity-gain OTA a side (the note gm-C filter: output stage, load and
       start-up, section Output buffer).
     - ``benches/studies/ladder_load.sp`` shows the case. The ``buffer``
       bench drives 0.5 pF a side and the switched load at six corners
       (``signoff run signoff/gmc_filter.toml``), and
       ``tests/test_buffer.py`` checks it. The loaded response bench of
       the whole filter (``xschem/gmc_filter_response_tb.sch``, 0.5 pF a
       side) meets every binding row on the schematic at six corners and
       over 30 samples at tt (``signoff run signoff/gmc_filter.toml``).
   * - SR-2
     - The start-up bench has no differential input and looks only at v3.
       If X2's common-mode loop hangs with vL at vss, X4 and X5 still hold
       v3 at vcm with zero differential output, which is the healthy final
       value, so ``startup_ms`` passes. The case holds by the ladder's node
       equations.
     - The row misses the fault it was added for
     - A 200 mV differential DC input through the ramp, with the final
       value taken from the tuned AC gain of the same run and not from an
       operating point.
     - ``benches/studies/second_review/latch_toy_*.cir`` show the hang in
       a behavioural ladder. The start-up bench runs at six corners in
       ``signoff/gmc_filter.toml``, and ``tests/test_startup.py`` runs it
       on the latching behavioural ladder, which fails as latched.

Review of the output buffer and start-up changes
------------------------------------------------

Before the changes of the second review were written into the plan, a
fresh review saw only the requirements, the plan and the two changes. It
ran the kit's models on single followers and small buffers and a
behavioural ladder, and found the faults below. The fixes are in the note
gm-C filter: output stage, load and start-up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - BR-1
     - A source-follower buffer cannot hold the output common mode at vcm.
       An NMOS follower (4/1 um, 2 uA) sits 0.19 to 0.37 V below 0.70 V over the
       CI corners, and a PMOS follower needs its source above vdd at
       ss_hot, ss_cold and sf_cold, so ``startup_ms`` fails everywhere.
     - High
     - The buffer's common mode is set by feedback (NMOS-input unity-gain
       OTA on each side, or a differential buffer with its own CMFB). The
       two-stage unity-gain OTA was chosen from four candidates.
     - ``benches/studies/second_review/follower_shift.py``. The buffer
       study (``python3 -m gmc_filter.buffer study``) and the ``buffer``
       bench's ``cm_error_mv`` at six corners, +0.2 to +0.9 mV.
   * - BR-2
     - A 5-transistor NMOS-input buffer has -5.1 to +7.2 mV of systematic
       common-mode error over the corners, leaving 2.8 mV of the 10 mV
       start-up window at ff_cold, and its mismatch adds to the output
       offset with weight 1.
     - Medium
     - The buffer is sized into the common-mode and offset budgets, and
       the Monte Carlo prints the output common mode.
     - ``benches/studies/second_review/buffer_cm_error.py``.
       ``python3 -m gmc_filter.budgets supply`` prints the buffer's
       common-mode error (+0.2 to +0.9 mV) and analytic offset sigma
       (2.13 to 2.22 mV) at six corners. ``tests/test_buffer.py`` compares
       the bench's common-mode error with an operating point of the buffer
       alone. The Monte Carlo is not run yet.
   * - BR-3
     - A switched load on the thd bench puts kicks on the 19th to 21st
       harmonics of 10 kHz, so a healthy follower pair reads 0.8 to 2.1 %
       THD counted to the 25th harmonic. The review also estimated, without
       a run, that the longer transient would add tens of CPU minutes to CI.
     - Medium
     - A static 0.5 pF on the AC, noise and thd benches, and one
       switched-load transient bench that prints the error of the held
       samples.
     - ``benches/studies/second_review/switched_load_thd.py``. The thd
       bench uses the fixed load, and the switched_load bench runs at six
       corners in ``signoff/gmc_filter.toml`` (the filter note, Switched
       load).
   * - BR-4
     - A final value taken from an operating point can be the hung state.
       In a latching behavioural ladder the default operating point gives
       0 V at the output, the one started near vcm gives 98.5 mV.
     - Medium to high
     - The expected final value comes from the response bench's
       low-frequency gain. The internal common modes are printed and
       checked at the end of the transient.
     - ``benches/studies/second_review/latch_toy_op.cir`` and
       ``latch_toy_nodeset.cir``. The start-up bench prints the end common
       modes and fails a pair more than 15 mV off vcm
       (``tests/test_startup.py``).
   * - BR-5
     - A DC input sees only hangs that break the DC path. A vL common mode
       stuck off vcm but not at a rail scales X3 and X4 alike, so the DC
       output stays at 100 mV while the edge moves.
     - Medium to low
     - After settling, the input steps by 200 mV and the step response is
       compared with the prediction from the tuned AC response.
     - Replaced by R2-3: no step test is built.
   * - BR-6
     - The buffer's wideband noise on 0.5 pF is close to kT/C and is folded
       into the band by the band-pass, which the 1 Hz to 30 kHz noise row
       does not see.
     - Low
     - The sampled noise of the buffer is printed as a figure of its own.
     - The noise bench prints ``sampled_noise_uvrms``, the output noise
       from 1 Hz to 100 MHz, at six corners (1120 to 1569 uVrms; the
       noise note).
   * - BR-7
     - The reconstruction use has no stated load.
     - Low
     - The second load goes under the ports once it is known, and the
       benches run at the worse of the two.
     - Not built yet.
   * - BR-8
     - The buffer's bias source is not stated. The block has no bias port,
       so its current follows vtune or vcm and the corner.
     - Low
     - The bias source is stated and the supply budget takes the buffer
       at its largest corner.
     - Every buffer current is a copy of the bias cell's ibias reference.
       ``python3 -m gmc_filter.budgets supply`` takes each part at its
       largest corner (five OTAs 35.25 uA at ff_cold, the bias cell
       4.77 uA at ss_hot, the buffers 1.66 uA at ff_hot) and the total,
       39.71 uA at ff_cold. ``tests/test_bias_budget.py`` checks the
       budget's sum and its limit.

Review of the output-stage change
---------------------------------

The changes of the second review and the fixes of BR-1 to BR-8 went into
the plan as an output buffer with its common mode set by feedback, 0.5 pF
on every bench, an ``ibias`` port, a 200 mV input through the start-up
ramp and the stretch rows ``sampled_error_pct`` and
``cm_phase_margin_deg``. A fresh review then saw the requirements, the
changed plan and our notes. Its cases were worked out analytically and
with short runs of the kit's models on the attenuator into the pair, the
5-transistor buffer, a two-pair CMFB and the tuning device, and it found
the four faults below. No limit was eased, and the start-up window was
tightened. Apart from the 5-transistor buffer, whose deck is kept as
``benches/studies/second_review/buffer_cm_error.py``, those runs are not
kept, so most figures of the failing cases below cannot be rerun.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R2-1
     - The CMFB works from the fixed ``ibias`` while the tails follow
       vtune over 4 to 1 (100 to 400 nA). A two-pair CMFB whose output
       sets the whole load current needs the output common mode 35 mV
       below vcm at ss_hot (load ratio 1.4) and 38 mV above it at ff_cold
       (ratio 0.35). With the error of the buffer added, the output is 38
       to 45 mV off, so ``startup_ms`` (10 mV) fails at two CI corners.
       Above a vtune of 0.8 V at ff_cold the loads cannot follow at all,
       and ``tune_high_khz`` then reads a broken filter.
     - High
     - The PMOS loads carry a copy of the tail current from the tuning
       mirror, and the CMFB trims only the residue. The stack table
       prints the output common mode of every OTA at the tuned vtune.
     - The sizing prints the output common mode with the outputs free at
       six corners and fails beyond 10 mV. The chosen design is -5.3 to
       +6.5 mV off (the OTA note, section Chosen design), and -5.4 to
       +6.3 mV with the bias cell and vtune tuning
       (``python3 -m gmc_filter.bias check``). The bias cell mirrors the
       tuning device into every tail, and the ``bias`` bench prints each
       output against it at six corners. The buffer bench's common-mode
       error is +0.2 to +0.9 mV. ``startup_ms`` at six corners is not
       built yet.
   * - R2-2
     - The closed-loop gain of the 5-transistor buffer (-0.39 dB at tt,
       -0.59 dB at ss_hot) is in neither the scipy model nor the Verilog-A
       model. A correct filter then fails the 0.5 dB cross-check (0.39 dB
       plus 0.26 dB from a 1 % edge error) and the 0.3 dB Verilog-A check.
     - Medium to low
     - Both models take the measured gain and input capacitance of the
       buffer from the buffer bench. The tolerances stay.
     - Not built yet (the cross-check and the Verilog-A check at tt, each
       with a case that leaves the buffer out and must fail).
   * - R2-3
     - The step test of BR-5 cannot resolve its fault. A vL common mode
       50 mV off moves the edge by 1.5 % (the attenuator slope is 2.4 %)
       but the step by only about 1 mV, while the distortion of a healthy
       filter moves a 200 mV step by 1 to 9 mV. The 50 mV window that was
       first planned lets the fault pass.
     - Medium
     - The internal common-mode window is tightened to 15 mV, which moves
       the edge by at most 0.45 %, and the step test is dropped. The
       locked ``startup_ms`` text says 15 mV.
     - The start-up bench at six corners. ``tests/test_startup.py`` fails
       a record whose node pair ends 20 mV off vcm and passes one at
       14.9 mV; a planted case of the whole bench with vL forced 20 mV off
       is not built.
   * - R2-4
     - A final value predicted from the tuned AC gain is circular when the
       default operating point is the hung state. The gain is then about
       0 and the hung output 0 mV, so the 5 mV test passes.
     - Low
     - Every tuning bench checks the common modes of v1, vL and v3 in its
       first operating point. When one is more than 15 mV off, the bench
       solves again with ``.nodeset`` at vcm and fails if it is still off.
     - ``tests/test_filter_bench.py`` runs the response bench on a
       behavioural ladder whose vL common-mode loop latches at vss
       (``tests/cases/gmc_filter_latch.spice``). Its hung point is found
       and solved again to the healthy one, and the same ladder without
       its common-mode pull-up stays hung and fails the bench.

Feasibility probes of the OTA
-----------------------------

Three short probes ran a single OTA of the plan with the kit's models at
the six CI corners, to test the plan before the OTA is built. The CMFB and
the cascode biases were ideal, so the margins they show are best case.
Their findings changed the plan as below, and no limit was eased. The
probe decks are not kept, so the figures of the failing cases cannot be
rerun. The sizing study of the OTA note gives the figures of the chosen
design instead.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - P-1
     - A telescopic output (NMOS and PMOS cascodes) swinging plus or
       minus 100 mV needs about 1.22 V where the supply is 1.08 V at
       125 C. At ss_hot the NMOS cascode sits 59 mV and the PMOS cascode
       17 mV below vdss, because the PMOS vdss is at its weak-inversion
       floor (134 mV at 150 nA whatever the width).
     - High
     - The stack rule is applied at the operating point, with the outputs
       at vcm, and the thd bench judges the swing. The sizing chooses
       between the telescopic stack biased for the operating point and a
       single NMOS cascode with a long composite PMOS load.
     - The stack table of ``gmc_filter/ota.py`` at six corners, with
       the outputs at vcm, chose the telescopic stack. The single cascode
       with a long load lost its common mode (-87 mV at ss_hot). The thd
       bench is not built yet.
   * - P-2
     - The output conductance of the OTA is too high at 125 C. Gm/gout is
       9.0 to 9.8 with an NMOS cascode and an 8/10 load, 11.8 to 12.7 with
       a 20 um load and 2 to 3 with plain pair drains. A loss of 10 nS on
       each OTA output at the tuned Gm leaves 23.9 dB at 100 kHz, so the
       attenuation row fails at the hot corners.
     - High
     - A node loss budget keeps the total conductance on each OTA output
       below 8 % of Gm at every corner. The sizing prints it together with
       the attenuation that the synthesis model predicts from it. The
       integrator DC gain row (40 dB, stretch) is out of reach and stays
       printed with its best figure.
     - The sizing prints the loss and the model's attenuation at every
       corner. The chosen design has 9.8 % at ff_hot (30.6 dB in the
       model) and at most 5.7 % elsewhere, so the rule is open under
       ``design:sizing``. ``tests/test_ota.py`` compares the loss at tt
       with an AC run of the rendered OTA. The ota_ac bench reads 9.78 %
       at ff_hot (``signoff run signoff/gmc_filter.toml``). The response
       bench is not built yet.
   * - P-3
     - The PSP cards model gate tunnelling. An attenuator gate pair
       (0.2/10 and 0.4/10 um) shows 5.3 nS at ff and 125 C (about 0.9 nS
       per um2), 1.8 nS at ff and -40 C, and a DC gate current near 1 nA.
       Two such gates on a node are 14 % of a 74 nA/V Gm at ff_hot, which
       is more than the whole loss budget.
     - High
     - The gate area on the nodes is kept small, and Gm is raised together
       with the unit capacitor until the leakage is a small part of the
       budget, with the array over the OTAs if needed. This also helps the
       noise (DR-6). The ota_ac bench measures the input conductance.
     - The sizing measures the DC gate conductance of one channel at every
       corner (2.3 nS at ff_hot with 0.15/5 and 0.3/5 um attenuators) and
       raised the unit cell to 21 um. The ota_ac bench reads 2.34 nS on
       in1p at ff_hot (``signoff run signoff/gmc_filter.toml``). The
       response bench at ff_hot is not built yet.
   * - P-4
     - With M1 at 0.4/10 um an attenuator channel draws 1.6 to 2.0 uA at
       ff_cold, so five OTAs take 44 uA, and with the buffers added the
       50 uA row fails.
     - High
     - M1 at 0.2/10 um with M2 at 0.4/10 um (or an equivalent) draws 0.56
       to 1.15 uA per channel and 17.3 to 27.0 uA for five OTAs, with the
       same gain and third harmonic. Its mismatch goes into the offset
       budget (DR-7).
     - The sizing prints the supply of one OTA: at most 7.02 uA at
       ff_cold with M1 at 0.15/5 um, 35.1 uA for five. The supply row and
       the offset budget are not built yet.
   * - P-5
     - A plain NMOS copy of the tail current for the loads (R2-1) runs
       31 % high at tt, because its drain sits at 0.81 V against 0.23 V on
       the tail.
     - Medium
     - The copy is cascoded or held at the drain voltage of the tail.
     - The copy is held at the tail's drain voltage by a replica of pair A
       and its cascode. The sizing prints the copy against the tail at six
       corners (within 0.6 %) and fails beyond 5 %. In the bias cell the
       tuning mirror is a low-voltage cascoded PMOS mirror, and its replica
       columns copy the tail at the tail's own drain voltage;
       ``python3 -m gmc_filter.bias check`` prints every mirrored current
       against its target at six corners, and ``tests/test_bias.py``
       compares the bench's currents at tt with an operating point of the
       cell alone.
   * - P-6
     - With the telescopic stack biased for the operating point (Gm/gout
       24 to 26 at 125 C), the loss at ff_hot is still 18 % of a 74 nA/V
       Gm, because two attenuator gate pairs leak 10.6 nS there. The
       attenuation row therefore fails at ff_hot with today's 15 um cells.
       At 150 nA/V with 0.15/8 and 0.3/8 um attenuators the loss falls to
       9.0 % (about 26 dB) and to 1.8 to 4.6 % at the other corners, and
       five OTAs draw 18 to 27 uA. The tail then holds only 28 mV and the
       PMOS devices 46 to 48 mV at ss_hot.
     - High
     - The loss budget is 8 % of Gm at every corner. The sizing study
       sweeps the unit cell (15 to 21 um at least), the attenuator gate
       area and the cascode lengths, and the layout plans for an array
       about twice today's area, over the OTAs if needed.
     - The sizing study of the OTA note (section Sizing) swept the unit
       cell (15, 18, 21 and 23 um), the attenuator (0.15/4, 0.15/5,
       0.15/8 um), the pair, the cascodes and the loads at six corners.
       The loss at ff_hot falls
       from 14.9 % at 15 um to 8.7 % at 23 um, where the tail runs out of
       room at ss_hot. The response bench at ff_hot is not built yet.

Review of the sized OTA
-----------------------

Once the OTA was sized, a fresh review saw the specification, the plan and
the OTA as built (its note, template, netlist, corner table and benches),
and ran the rendered OTA with the kit's models and its mismatch library.
It found the two faults below. No limit or rule was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - OR-1
     - At tt with the kit's mismatch library and seeds 1 to 30, the
       input-referred offset of one OTA (differential output current over
       Gm, outputs held at vcm) has a sigma of 44.8 mV, from -103 to
       +90 mV. Five OTAs at weight 0.5 then give about 50 mV of output
       sigma, three times the plan's budget and far outside the 40 mV
       stretch row. Besides the Pelgrom term, the kit varies W by about
       4 nm, which is 2.7 % of a 0.15 um attenuator device. Widening the
       attenuator at the same W/L (0.3/10 and 0.6/10 um) took the rms
       offset of 15 seeds from 34.7 to 27.9 mV, so the attenuator is one
       of three contributors with the pair and the followers.
     - Costs time, and misses ``offset_mv`` (stretch)
     - The offset budget in the sizing takes the width, length and
       mobility terms of the mismatch library as well as the threshold.
       The followers, pairs and attenuators are then sized for area within
       the 50 uA row.
     - The budget takes those terms and is built. Its sigma of one OTA at
       tt is 42.4 mV against the review's 44.8 mV, and the response bench's
       ``offset_mv`` over 30 samples reads 135 mV (mean plus 3 sigma), so
       the row is missed. The sizing for area is not done. The review's
       runs are not kept in the project.
   * - OR-2
     - The sizing and the benches set vcasn and vcasp from ideal sources
       centred at each corner, so the 50 mV rule leaves vcasp a window of
       1.0 mV at ss_hot and 2.1 mV at ff_hot. With the tail held, moving
       vcasp by 100 mV either way raises the output conductance only from
       7.66 to 8.46 nS at ss_hot, while 60 mV less vcasn at ff_hot puts
       the pair into triode (9.22 nS, 29.7 dB in the ladder model), 100 mV
       less gives 15.5 nS (27.5 dB), and 150 mV less 29.0 nS. No bench
       runs the OTA with gates that do not follow the tail current.
     - Costs time. No binding row fails with the ideal biases, but the
       rule as it stands fails any bias cell that can be built, and the
       real hazard is vcasn undershoot at the hot corners.
     - The 50 mV rule stays. The bias cell generates vcasn from a replica
       of the pair and tail at the tuned current, centred high rather than
       low, and vcasp from a replica of the PMOS half. The OTA benches also
       run with the bias cell's gates once it exists.
     - Not built yet (the bias cell, and the OTA benches at ss_hot and
       ff_hot with its gates, with the node loss within 20 % of the ideal
       case). The review's runs are not kept in the project.

Held in the same review, from the same runs: a single operating point at
every corner from nine start points (outputs, vload and vcmfb at either
rail), the output common mode settling within 0.05 mV by 1 ms after a
10 us supply ramp with the cascode gates late or 40 mV off, the load copy
within -0.65 % over 60 mV of vcasp either way, an output common-mode
sigma of 4.3 mV over the 30 seeds (worst -9.8 mV, against the 15 mV window
of the start-up row), a Gm sigma of 2.35 % per input with the ripple of
300 drawn ladders at most 0.65 dB, and the output conductance rising only
from 7.66 to 8.10 nS at ss_hot with the outputs 80 mV off vcm.

Review of the bias cell
-----------------------

Before the bias cell went into the plan, a fresh review saw only the plan,
the specification and a description of the cell. The cell it ran was an
earlier rendering with a single 2/5 um reference device. Its runs are not
kept in the project, so the figures below cannot be rerun from here. BC-7
was answered by the composite reference, BC-4 by the targets of the OTA
note, and BC-5 by the ports table of gmc_filter. The other rows are not
fixed and stand under ``design:sizing`` in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - BC-1
     - The vcasp amplifier, a five-transistor stage with 21 to 31 dB of
       loop gain and its drains 0.1 to 0.33 V apart, leaves the replica's
       cascode source 3 to 7 mV above the midpoint. At ff_hot an ideal
       vcasp gives 51.7 mV on the PMOS half, and the cell gives 45.0 mV.
     - Breaks the 50 mV stack rule at ff_hot
     - An amplifier of about 60 dB with balanced drains. Not done yet.
     - ``python3 -m gmc_filter.bias check`` prints the least margin
       (44 mV at ss_hot, 45 mV at ff_hot).
   * - BC-2
     - The vcasn divider puts its target 17 mV above the midpoint where
       about 34 mV is needed at ss_hot, and the replica cascode's drain sits
       at 0.59 V, not at vcm. An ideal vcasn gives 56.4 mV at ss_hot, and
       the cell leaves the pair 45.4 mV.
     - Breaks the 50 mV stack rule at ss_hot
     - A target built from replicas at the OTA's current densities, with
       the replica cascode's drain held at vcm. Not done yet.
     - The same run of the sizing.
   * - BC-3
     - Mismatch of the followers and the amplifier pair gives about 5.7 mV
       of sigma on the vcasp target from the Pelgrom sigmas of those devices,
       and 4.3 mV over 10 seeds at
       ss_hot and ff_hot. The least margin over five OTAs then falls to
       28 to 37 mV at ff_hot, against windows of 1 to 2 mV.
     - Mismatch hazard that the tt-only Monte Carlo cannot see
     - Longer followers, and a stack sized for 50 mV plus 3 sigma of bias
       error. Not done yet.
     - None in the project yet.
   * - BC-4
     - The window table of the OTA note could not be reproduced at the
       reviewer's own Gm target (150 nA/V, not the sizing's).
     - The premise depends on the Gm target
     - The OTA note names its targets in its corner table. Our own runs
       reproduce the table at those targets.
     - ``python3 -m gmc_filter.ota check``.
   * - BC-5
     - The dividers take DC current from vcm: up to 13 nA at the CI
       corners and 114 nA at ff, 125 C and 1.32 V (outside the CI corners).
       Benches with an ideal vcm never see it.
     - New interface requirement on the user's reference
     - Buffer vcm inside the cell, or state the sink current under the
       ports. The bias note and the ports table of gmc_filter state it.
     - None in the project yet.
   * - BC-6
     - At ss_cold the dividers run at about 1.5 pA, and 1 pA of extra
       leakage moves vcasp by 7.8 mV and vcasn by 9.5 mV. A power-up
       transient settles 12 to 17 mV away from the operating point.
     - Leakage and verification hazard. No rule fails at ss_cold,
       where the windows are 59 and 87 mV
     - Dividers at 10 nA or more from a buffered vcm. Not done yet.
     - None in the project yet.
   * - BC-7
     - In the reviewer's rendering the cell drew 3.4 to 6.1 uA, and the ibias
       copies ran 16 to 43 % high.
     - Supply budget only
     - The reference and its copies are now six fingers in series. The
       copies run -2.0 to +5.5 % from target, and the cell draws 2.82 to
       4.77 uA.
     - ``python3 -m gmc_filter.budgets supply``.

Area probe and review of the layout plan
----------------------------------------

Two probes ran before the layout was planned. One drew the library's rows
of that time at the filter's device sizes and summed the gate area of each
cell (P-7). The other simulated the filter's schematic with decks written
apart from the project's benches (P-8). A fresh review then read the changed
plan (floorplan, area budgets, dense row, noise, CI budgets and order of
work) against the requirements and found R3-1 to R3-5. The probe decks are
not kept in the project, so the figures of the failing cases cannot be
rerun from here. No limit was eased. The steps named below are those of
the plan's Order of work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - P-7
     - Rows that draw each device on its own with end dummies come out at
       6.5 to 9 times the summed outline of the kit's PCells. The OTA would
       take 10,200 to 12,200 um2, the bias cell 17,200 to 18,600 and the
       buffer 11,800 to 13,300, and the block about 96,000 um2 against
       40,000.
     - High
     - The dense row of ``sg13g2_primitives/row.py``. The OTA's load,
       tail and PMOS cascode groups drawn with it come to 1.44, 2.40 and
       1.41 times their summed outline, and the bias cell's reference row
       to 2.20. The bias cell and the buffer are still to be reworked as
       circuits (step 6).
     - The four row goals of ``signoff run signoff/primitives.toml``
       (at most 2.5) and ``tests/test_row.py``. The cell budgets come as
       goals with the OTA (step 5), the bias cell and buffer (step 6) and
       the block (step 7).
   * - P-8
     - The filter's input noise is 1.8 to 2.7 mVrms against the 500 uVrms
       stretch row. A 3 ms THD transient at a 0.2 us step takes 147 s.
       The attenuator fault (M2 at half width) fails THD at three corners,
       and the plate-short fault leaves ripple monotonic but fails the
       attenuation row.
     - Medium (stretch row and CI time)
     - A noise study that costs every lever before the OTA is laid out.
       The THD record is sized by count and checked for settling.
     - Not built yet. The THD bench and the attenuator fault come with
       step 2, the noise bench and study with step 3, and the plate-short
       fault with step 7.
   * - R3-1
     - The area budgets did not add up. Four OTAs fit under the array only
       at about 4,160 um2 each with no channel, and the block came to about
       41,000 um2 before wiring. Budgets kept as stretch rows would show an
       overrun only when the block is assembled.
     - High
     - OTA 3,600 um2 in a 60 by 60 um outline, bias cell 4,000, buffer
       3,000, a strip of about 134 by 80 um, and a block of about
       34,600 um2. Each budget is a goal that lands with its cell.
     - The frame and budgets are in ``gmc_filter/floorplan.py`` and
       ``tests/test_floorplan.py``. Its two listed misses show that the
       load and tail rows as drawn today (88 and 121 um long) do not fit
       the 60 um outline in one row each, so the OTA must fold each group
       into several rows (step 5). The goals land at steps 5 to 7.
   * - R3-2
     - The CI budgets could not hold. The faults need at least 12.6
       minutes against 8, setup was missing, and every time was taken on
       the schematic.
     - High
     - Faults 13 minutes, setup as a line of its own, the double-record
       THD check kept outside CI, and a whole ``.ci/run`` timed on the
       extracted block.
     - The note on CI time. The THD parts and the whole-run timing come
       with step 2 and again with step 7.
   * - R3-3
     - The order froze the unit cell and the OTA before the study that
       would move them, and the OTA was to be extracted without the Metal5
       sheet that four of the five OTAs sit under.
     - High
     - The unit stays at 21 um (a 23 um array leaves the block at about
       38,600 um2 before wiring). The frame is fixed before any filter
       cell is drawn, and the OTA is extracted with its cover.
     - The 21 um array is signed off in ``signoff/primitives.toml`` and
       ``tests/test_cap_array.py`` checks that the built array is at the
       sizing's unit. The frame is in ``gmc_filter/floorplan.py``. The
       OTA's extraction with its cover comes with step 5, and the
       attenuation row after extraction with step 7.
   * - R3-4
     - The layout check gave each MIM cell to the innermost ring round it,
       so a ring round an OTA under the array captured the cells above it
       and reported a missing dummy ring on a correct block.
     - High
     - The check groups MIM cells into arrays by their grid, and gives
       each array the smallest ring that holds all of it.
     - The cases ``array_over_pair`` and ``array_over_ring`` (must pass)
       and ``array_over_ring_dummy_cell_missing`` (must fail) in
       ``tests/test_layout_rules.py``.
   * - R3-5
     - A row's end dummy that shares diffusion with a signal finger has a
       terminal on a signal net, so LVS sees an extra device and the layout
       check finds no dummy at that end.
     - Medium
     - A row ends in a diffusion on the ring's net or with a diffusion
       break before the dummy, and the break is counted in the row's area.
     - The tail row (source on vss at both ends) and the cascode row
       (break before each dummy) pass drc and lvs in ``signoff run
       signoff/primitives.toml``. The case ``row_dummy_shares_signal``
       joins the cascode row's left dummy to its first signal finger and
       must fail the layout check.
