OTA
===

The filter's five OTAs are one cell, ``ota``, a fully differential
differential-difference OTA after the reference thesis, Sections II.2 to
II.5. Its netlist is rendered from ``gmc_filter/templates/ota.spice.j2`` at
the sizes that ``gmc_filter/ota.py`` chooses, into
``build/spice/ota.spice`` by ``make``. The cell is not laid out yet, so its
benches will run on this netlist.

Circuit
-------

Each of the four inputs has its own channel. An attenuator (M1 from vdd,
M2 to vss, M2 at twice the width of M1 at the same length) takes the input
down by a fixed ratio, whose value in this kit is given under DR-6 of the
design review. A PMOS source follower in its own n-well, tied to its
source, then lifts the level for the NMOS pairs. The two
pairs are cross-connected, so that the current out of ``outp`` is
``Gm (vd1 - vd2)``, and each has a single-device tail. The output is a
telescopic stack, NMOS cascodes under PMOS cascodes and PMOS loads, which
only holds its room at the operating point (P-1). The swing is left to the
thd bench.

Every tail, and every current that follows the tuning, is a copy of the
``itail`` current, which enters a diode-connected device of the tail's size.
Each output's load is four equal PMOS units. Two of them carry a copy of
the tail current: a replica of pair A and its NMOS cascode on a copy of the
tail feeds a low-voltage cascoded PMOS diode, so that the copy sits at the
same drain voltages as the real tail and load (P-5). The other two are
trimmed by the CMFB, whose two pairs compare each output with vcm and
whose tails are copies of the tail current too. The trim therefore scales
with vtune, which is what R2-1 asks, and it has half of the load current
to work with.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - in1p, in1n
     - first differential input
   * - in2p, in2n
     - second differential input
   * - outp, outn
     - outputs, ``i(outp) = Gm (vd1 - vd2)``
   * - itail
     - tuning current into the tail diode, from the tuning mirror
   * - vbp
     - gate of the followers' current sources (0.2 uA each)
   * - vcasn, vcasp
     - gates of the NMOS and PMOS cascodes
   * - vcm
     - common-mode reference, 0.70 V
   * - vdd, vss
     - supply

Sizing
------

``python3 -m gmc_filter.ota study`` (``make sizing``) runs every
candidate at the six CI corners. At each corner one ngspice deck tunes the
tail current by bisection (18 steps) until Gm meets a target, moves vcasn
and vcasp so that each half of the stack shares its room evenly, tunes
again, and then measures the operating point with the outputs held at vcm,
the output conductance of one side, the DC gate conductance of one channel,
the capacitances at 10 kHz, a DC sweep of vd1 from -0.2 to 0.2 V for the
third harmonic, and the output common mode with the outputs free. The Gm
target is the one that centres the synthesis model's ladder on the MIM
cells at the corner's MIM value, plus the OTA's own output and input
capacitance and conductance on every node side. It is found twice, on the
MIM alone and then with the first run's loads.

The rules, checked by ``python3 -m gmc_filter.ota check`` on the chosen
design at every corner:

- every tail, pair, cascode and load device at least 50 mV above its
  vdss, with the outputs at vcm (for a device of fingers in series, the
  drain-side finger),
- the output common mode within 10 mV of vcm,
- the node loss ratio, the output conductance of one side plus the gate
  conductance of the two channels it drives, over Gm, at most 8 %,
- the load copy within 5 % of the tail current.

Note that the loss ratio is taken for one side. The synthesis model shows
that the plan's 8 % budget was set on half of that figure (see the filter
note), so the rule as it stands is stricter than the plan's 27 dB
estimate. The attenuation that the model predicts from the measured loads
is given beside it.

The figures below come from one run of ``PDK=ihp-sg13g2 python3 -m
gmc_filter.ota study --workers 4``. Least room is the smallest margin
above vdss of any watched device, worst loss and common mode are over the
six corners, and the supply is five OTAs without the bias and buffers.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Cell (um)
     - Least room (mV)
     - Worst cm (mV)
     - Worst loss (%)
     - Worst HD3 (%)
     - Least attenuation (dB)
     - Five OTAs (uA)
   * - baseline
     - 21
     - -12 (tail, ss_hot)
     - -6.8 (ss_hot)
     - 10.6 (ff_hot)
     - 0.46 (ff_cold)
     - 30.4 (ff_hot)
     - 25.3 (ff_cold)
   * - follower_long
     - 21
     - -12 (cascode_p, ss_hot)
     - -15.9 (ss_hot)
     - 24.4 (ss_hot)
     - 0.46 (ff_cold)
     - 25.2 (ff_hot)
     - 25.2 (ff_cold)
   * - wide_stack
     - 21
     - 49 (pair, ff_hot)
     - +7.3 (ff_hot)
     - 11.4 (ff_hot)
     - 0.95 (ff_cold)
     - 29.9 (ff_hot)
     - 24.6 (ff_cold)
   * - narrow_load
     - 21
     - 48 (load_trim, ss_hot)
     - +8.1 (ff_hot)
     - 9.8 (ff_hot)
     - 0.68 (ff_cold)
     - 30.5 (ff_hot)
     - 35.1 (ff_cold)
   * - wide_cascode_p
     - 21
     - 49 (load_trim, ss_hot)
     - +8.6 (ff_hot)
     - 12.3 (ff_hot)
     - 0.66 (ff_cold)
     - 29.4 (ff_hot)
     - 35.1 (ff_cold)
   * - small_cmfb
     - 21
     - 51 (load_trim, ss_hot)
     - +10.0 (ff_hot)
     - 9.8 (ff_hot)
     - 0.68 (ff_cold)
     - 30.6 (ff_hot)
     - 35.1 (ff_cold)
   * - chosen
     - 21
     - 51 (cascode_p, ss_hot)
     - +6.5 (ff_hot)
     - 9.8 (ff_hot)
     - 0.68 (ff_cold)
     - 30.6 (ff_hot)
     - 35.1 (ff_cold)
   * - pair_0p5
     - 21
     - 13 (tail, ss_hot)
     - +7.3 (ff_hot)
     - 9.6 (ff_hot)
     - 0.46 (ff_cold)
     - 30.6 (ff_hot)
     - 35.6 (ff_cold)
   * - pair_1p0
     - 21
     - 49 (cascode_n, ff_hot)
     - -6.0 (ss_cold)
     - 10.0 (ff_hot)
     - 0.97 (ff_cold)
     - 30.5 (ff_hot)
     - 34.8 (ff_cold)
   * - attenuator_8um
     - 21
     - 51 (cascode_p, ss_hot)
     - +6.4 (ff_hot)
     - 11.6 (ff_hot)
     - 0.66 (ff_cold)
     - 29.8 (ff_hot)
     - 25.0 (ff_cold)
   * - attenuator_4um
     - 21
     - 51 (cascode_p, ss_hot)
     - +6.6 (ff_hot)
     - 9.1 (ff_hot)
     - 0.68 (ff_cold)
     - 30.8 (ff_hot)
     - 41.7 (ff_cold)
   * - unit_15um
     - 15
     - 43 (cascode_n, ff_hot)
     - +9.2 (ff_hot)
     - 14.9 (ff_hot)
     - 1.18 (ff_cold)
     - 28.0 (ff_hot)
     - 33.6 (ff_cold)
   * - unit_18um
     - 18
     - 50 (cascode_n, ff_hot)
     - +7.5 (ff_hot)
     - 11.9 (ff_hot)
     - 0.89 (ff_cold)
     - 29.6 (ff_hot)
     - 34.2 (ff_cold)
   * - unit_23um
     - 23
     - 41 (tail, ss_hot)
     - +6.2 (ff_hot)
     - 8.7 (ff_hot)
     - 0.56 (ff_cold)
     - 31.0 (ff_hot)
     - 35.9 (ff_cold)
   * - cascode_load
     - 21
     - 45 (load_main, ss_hot)
     - -87.2 (ss_hot)
     - 14.7 (ss_hot)
     - 0.68 (ff_cold)
     - 29.9 (ss_hot)
     - 35.0 (ff_cold)

The baseline (the third probe's sizes) runs its tail into triode at ss_hot,
and longer followers only move the squeeze to the cascodes. A wider stack
misses the room by about 1 mV (49 mV on the pair at ff_hot), and its
1/10 um pair runs close to weak inversion at ff_cold, where the third
harmonic of one OTA reaches 0.95 %. On 21 um cells a 0.7/10 um pair with
10/5 um PMOS loads keeps every margin above 50 mV (51 mV at the least),
where 5/5 um loads leave 48 mV. Wider PMOS cascodes raise the output
conductance at 125 C, and a small CMFB pair leaves the common mode 10 mV
off at ff_hot. The 1/1 um CMFB pair takes it to 6.5 mV.
Smaller cells lose to gate leakage (14.9 % at 15 um) and a 23 um cell runs
out of tail room at ss_hot. The single NMOS cascode with a long load loses
its common mode at ss_hot (-87 mV) and its loss goes to 14.7 %.

Chosen design
-------------

.. list-table::
   :header-rows: 1

   * - Group
     - Size (um)
   * - attenuator M1, M2
     - 0.15/5, 0.3/5
   * - follower and its current source
     - 1/5
   * - pair devices
     - 0.7/10
   * - tail, replica tail, tail diode
     - four units of 2/5
   * - NMOS cascode
     - 4/2
   * - PMOS cascode
     - four units of 8/2
   * - PMOS load of each output
     - four units of 10/5 (two copied, two trimmed)
   * - CMFB pair devices
     - 1/1
   * - CMFB tails
     - two units of 2/5 each
   * - unit capacitor
     - 21 um (array about 23000 um2)

The same run gives the figures below at the six corners. The cascode
gates are taken from its ngspice logs, and ``make corners`` writes the same
values into ``build/sizing/ota_corners.csv``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (nA/V)
     - Tail (nA)
     - Supply (uA)
     - cm (mV)
     - Loss (%)
     - HD3 (%)
     - Model attenuation (dB)
     - Least room (mV)
     - vcasn, vcasp (V)
   * - tt
     - 124.8
     - 192
     - 5.10
     - -0.6
     - 2.7
     - 0.32
     - 33.0
     - 99 (NMOS cascode)
     - 0.728, 0.627
   * - ss_hot
     - 140.5
     - 374
     - 4.49
     - -1.0
     - 5.7
     - 0.12
     - 32.0
     - 51 (PMOS cascode)
     - 0.714, 0.595
   * - ff_cold
     - 113.2
     - 121
     - 7.02
     - +1.2
     - 2.9
     - 0.68
     - 33.0
     - 130 (NMOS cascode)
     - 0.720, 0.687
   * - ss_cold
     - 135.7
     - 201
     - 4.38
     - -5.3
     - 1.9
     - 0.40
     - 33.3
     - 109 (PMOS load)
     - 0.803, 0.482
   * - ff_hot
     - 121.3
     - 202
     - 5.52
     - +6.5
     - 9.8
     - 0.16
     - 30.6
     - 52 (trim load)
     - 0.625, 0.706
   * - sf_cold
     - 123.9
     - 171
     - 4.89
     - -1.0
     - 1.8
     - 0.48
     - 33.3
     - 104 (tail)
     - 0.755, 0.556

Every rule holds except the node loss at ff_hot, 9.8 % against 8 %. At
ff_hot the output conductance of one side is 7.2 nS and each channel's
gate conductance 2.3 nS, against 2.7 and 0.37 nS at tt. No candidate of
the study meets 8 % there. The 23 um cell comes nearest with 8.7 %, but it
leaves the tail only 41 mV at ss_hot. Of the candidates that keep every
other rule, a 0.15/4 um attenuator comes nearest with 9.1 %, for 19 % more
supply at ff_cold, which the 50 uA row cannot spare once the buffers are
added. The rule stays open in ``signoff/pending`` under ``design:sizing``.
The ladder model with these loads still predicts 30.6 dB at 100 kHz at
ff_hot, against the 25 dB row.

The bias cell must deliver vcasn and vcasp as in the table, which track
the corner by 0.18 and 0.22 V. The study sets them with ideal sources,
centred at each corner. The corner table also gives how far each gate may
stray from its centred value before a device drops below 50 mV
(``vcasn_window`` and ``vcasp_window`` in ``build/sizing/ota_corners.csv``,
written by ``make corners``).

.. list-table::
   :header-rows: 1

   * - Corner
     - vcasn window (mV)
     - vcasp window (mV)
   * - tt
     - 49
     - 96
   * - ss_hot
     - 12.8
     - 1.0
   * - ff_cold
     - 80
     - 179
   * - ss_cold
     - 87
     - 59
   * - ff_hot
     - 6.5
     - 2.1
   * - sf_cold
     - 107
     - 59

Note that at ss_hot and ff_hot the PMOS half of the stack holds its 50 mV
only within 1 to 2 mV of the centred vcasp. A bias cell that tracks the
corner by a replica of the stack can meet the centre, but not to that
accuracy once its own mismatch is counted, so the stack rule at the hot
corners is the first thing the bias cell will test.

Benches
-------

The OTA's own benches are xschem testbench schematics
(``xschem/ota_gm_vd_tb.sch``, ``ota_integrator_tb.sch`` and
``ota_ac_tb.sch``) around the symbol ``xschem/ota.sym``, netlisted by
``make benches`` into ``build/benches``. The control script of each sits in
a code block of its schematic. ``benches/ota_bench.py`` runs a deck at one
corner: it puts the sizing's tail search
(``gmc_filter/templates/ota_tune.ctl.j2``, which the sizing deck runs too) in
place of the deck's ``* tune`` line and takes the corner's Gm target and bench
biases from ``build/sizing/ota_corners.csv``, which ``make`` writes with
``python3 -m gmc_filter.ota table``. The tuning bisects the tail current
in 18 steps until Gm, with the outputs held at vcm, meets the target. Until
the bias cell exists the tail current, the follower bias and the cascode
gates come from ideal sources.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures
   * - gm_vd
     - DC sweep of vd1 from -400 to 400 mV with the outputs held at vcm
     - ``gm_at_zero``, ``gm_linearity_pct`` (the fall of Gm at +200 and at
       -200 mV, both judged), ``third_order_a_per_v3``
   * - integrator
     - AC of vd1 with each output free on C3 (two 21 um cap_cmim cells)
     - ``integrator_dc_gain_db``, ``unity_gain_hz``,
       ``integrator_phase_error_deg``
   * - ota_ac
     - admittances of the inputs and outputs with the outputs held, then
       the common-mode loop on C3, read from vcm to the output common mode
       as T = H / (1 - H)
     - conductance and capacitance of in1p, in2p, in2n, outp and outn,
       ``node_loss_ratio``, ``cm_unity_hz``, ``cm_phase_margin_deg``

The figures below come from ``signoff run signoff/gmc_filter.toml`` on the
OTA's schematic (``build/signoff/gmc_filter/spec/values.csv`` and the run
logs). The linearity is the worse of the two signs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (nA/V)
     - Gm fall at 200 mV (%)
     - DC gain (dB)
     - Unity gain (kHz)
     - Phase error (deg)
     - CM phase margin (deg)
     - Node loss (%)
     - gout, gin (nS)
     - cout, cin (fF)
   * - tt
     - 124.8
     - 3.82
     - 39.4
     - 29.18
     - 0.18
     - 66.2
     - 2.73
     - 2.68, 0.37
     - 32.2, 23.0
   * - ss_hot
     - 140.5
     - 1.42
     - 31.3
     - 29.86
     - 1.02
     - 66.2
     - 5.70
     - 7.68, 0.17
     - 34.6, 21.6
   * - ff_cold
     - 113.2
     - 7.99
     - 42.6
     - 29.35
     - 0.05
     - 63.0
     - 2.90
     - 1.69, 0.80
     - 31.2, 24.5
   * - ss_cold
     - 135.8
     - 4.78
     - 41.0
     - 28.92
     - 0.15
     - 67.9
     - 1.87
     - 2.43, 0.06
     - 33.2, 22.6
   * - ff_hot
     - 121.3
     - 1.96
     - 30.6
     - 31.37
     - 1.11
     - 61.8
     - 9.78
     - 7.19, 2.34
     - 33.0, 23.5
   * - sf_cold
     - 123.9
     - 5.69
     - 41.9
     - 28.98
     - 0.10
     - 66.2
     - 1.80
     - 2.00, 0.12
     - 32.4, 23.1

The integrator's DC gain misses the 40 dB stretch row at the three warm
corners and reaches 30.6 dB at ff_hot, as the plan's probes foresaw at
1.08 V and 125 C. Its differential DC gain is 2 Gm / gout in our per-side
convention, and its unity-gain frequency 2 Gm / (2 pi C), with C the
capacitance on each side. The common-mode loop has 61.8 degrees of margin
or more.
