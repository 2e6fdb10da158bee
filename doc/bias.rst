Bias cell
=========

The cell ``ota_bias`` makes every bias of the five OTAs from the block's two
inputs, ``ibias`` (100 nA into an NMOS diode) and ``vtune``. Its netlist is
rendered from ``gmc_filter/templates/ota_bias.spice.j2`` at the sizes in
``bias_sizes()`` of ``gmc_filter/bias.py``, into
``build/spice/ota_bias.spice`` by ``make``. Its replicas take the sizes of
the OTA devices they copy, so a change in the OTA's sizes carries over.

Circuit
-------

``ibias`` enters the reference, a composite NMOS of six 2/5 um fingers in
series. Every copy of it is the same composite device, so that the lower
fingers of each copy sit at the reference's drain voltage. A single 2/5 um
device as reference and copy ran 15 to 45 % high at the copies' drain
voltages, two fingers 6 to 19 % and four 3 to 9 %. Those figures come from
runs of ``python3 -m gmc_filter.bias check`` on the earlier sizes while the
cell was sized, and the earlier sizes are not kept. Two copies
feed the PMOS diode that makes ``vbp``, the gate of the followers' 200 nA
sources, and the others bias the two servo amplifiers and their level
shifters. The buffers' ``vbn`` is the reference's gate.

The tuning device, an NMOS of 0.3/10 um with its gate at ``vtune``, feeds a
low-voltage cascoded PMOS mirror. Its cascodes take ``vcasp``, so the
master and every output sit near the same drain voltage as the OTAs' PMOS
loads. One output goes to each OTA's ``itail`` and one to a local copy of the
OTA's tail diode, whose gate feeds the replica columns below.

The cascode gates are the hard part. With the outputs at vcm, the OTA's
stack at 1.08 V and 125 C keeps 50 mV above vdss on every device only within
1 to 2 mV of the gate voltages that share the room evenly (the OTA note,
section Chosen design), and those voltages move by 0.2 V over the corners.
Short probes of diode-stack generators (one or two diodes of several sizes fed
by a copy of the tail current, and a follower from vcm under a cascode
replica) missed the centred gates by 20 to 300 mV at some corner. The probe
decks are not kept. Both gates are therefore servoed on replicas:

- ``vcasp``. Two equal PMOS diodes, each in its own n-well tied to its
  source, divide vdd to vcm and give ym, the midpoint. A replica column
  (a tail copy, both pair devices with their gates at a replica of an input
  channel, and the four PMOS cascode units at ``vcasp``) carries the OTA's
  own tail current, so its cascode source yr sits where the OTA's does. An
  NMOS-input amplifier drives ``vcasp`` until yr equals ym. Its inputs are
  shifted down by two NMOS followers, because at 0.89 V they would leave the
  amplifier no room to pull ``vcasp`` down to 0.49 V at ss_cold.
- ``vcasn``. A replica channel at vcm (attenuator at half the current and a
  follower) gives the pair's gate voltage, and a second pair replica gives
  the pair's common source. Two PMOS diodes of 0.45/10 and 0.25/10 um from
  vcm to that source give xm, above the midpoint by the difference of the
  pair's and the cascode's vdss at the hot corners. A second replica column
  puts the pair drain at xr, and an amplifier drives ``vcasn`` until xr
  equals xm.

Both dividers take DC current from the ``vcm`` port. Current flows from vdd
into vcm through the PMOS divider, and from vcm into the replica through the
NMOS divider. The design review (row BC-5) read a net 13 nA into vcm at
ff_cold and 11 nA at ff_hot, and 114 nA at ff, 125 C and 1.32 V, outside the
CI corners. The source of vcm must sink that current, beside the gate leakage
of the OTAs. This is not yet in the ports table of the filter.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ibias
     - 100 nA into the reference diode, the gate of every NMOS copy
   * - vtune
     - tuning voltage, 0 to 1.2 V
   * - vcm
     - common-mode reference, sinks the dividers' current
   * - itail1 to itail5
     - tuning current into each OTA's tail diode
   * - vbp
     - gate of the OTAs' follower sources
   * - vcasn, vcasp
     - cascode gates of the OTAs
   * - vdd, vss
     - supply

Figures at the corners
----------------------

``python3 -m gmc_filter.bias check`` runs the cell with one OTA on
``itail1`` and copies of the OTA's tail diode on the other outputs. At each
corner it bisects ``vtune`` in 13 steps until the OTA's Gm, with the outputs
held at vcm, meets the corner's target. The bisection is the one that the
OTA's tail search runs (``gmc_filter/templates/gm_tune.j2``). It then prints every mirrored current
against its target, the stack margins, the output common mode with the
outputs free, and the OTA's Gm against vtune. The figures below come from one
run of ``python3 -m gmc_filter.budgets supply --workers 3``
(``build/sizing_budget.txt``).

.. list-table::
   :header-rows: 1

   * - Corner
     - vtune (V)
     - Bias cell (uA)
     - vcasn, vcasp (V)
     - Output cm (mV)
     - Least room (mV)
     - Worst mirror (%)
   * - tt
     - 0.380
     - 3.20
     - 0.727, 0.634
     - -0.7
     - 96 (pair)
     - +4.0 (follower copy)
   * - ss_hot
     - 0.524
     - 4.77
     - 0.708, 0.603
     - -1.1
     - 44 (PMOS load)
     - +3.2 (level shifter)
   * - ff_cold
     - 0.304
     - 2.82
     - 0.717, 0.694
     - +1.1
     - 125 (pair)
     - +5.5 (follower copy)
   * - ss_cold
     - 0.455
     - 3.15
     - 0.804, 0.485
     - -5.4
     - 106 (PMOS load)
     - -2.0 (amplifier tail)
   * - ff_hot
     - 0.308
     - 3.49
     - 0.625, 0.715
     - +6.3
     - 45 (trim load)
     - +5.5 (follower copy)
   * - sf_cold
     - 0.413
     - 2.95
     - 0.754, 0.560
     - -1.1
     - 106 (tail)
     - +2.7 (follower copy)

The tail outputs follow the tuning device within 1.4 % at every corner and
the replica columns follow the OTA's tail within 0.7 %. The follower sources
run 1.4 to 5.6 % above 200 nA, which misses the 5 % rule at ff_cold and
ff_hot. With the servoed gates, the stack keeps 44 mV at ss_hot and 45 mV at
ff_hot against the 50 mV rule. The remaining error is about 5 mV of
systematic offset in the ``vcasp`` amplifier and a vcasn target below
centre, and the amplifiers' mismatch (4.3 mV of sigma over 10 seeds in the
design review, row BC-3) adds to it. Both misses stand under
``design:sizing`` in ``signoff/pending``.

Note that inside the OTA the tail diode sits at only 60 mV at ff_hot, where
the tail current is 1.4 times the ``itail`` current because the diode is not
saturated. These two figures come from one operating point of the prototype
cell with one OTA, whose deck is not kept. The tuning hides this, because it sets Gm and not the current,
and the replica columns copy the tail through the same kind of diode.

Tuning range
------------

Gm of one OTA over the corner's target, from the same run:

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - sf_cold
   * - 0.0
     - 0.012
     - 0.108
     - 0.013
     - 0.000
     - 0.441
     - 0.000
   * - 0.3
     - 0.555
     - 0.389
     - 0.967
     - 0.138
     - 0.975
     - 0.264
   * - 0.6
     - 2.371
     - 1.224
     - 4.174
     - 2.065
     - 2.044
     - 2.557
   * - 1.2
     - 4.194
     - 2.136
     - 6.814
     - 4.530
     - 2.849
     - 4.466

The tuned point lies between 0.30 and 0.53 V, in the exponential part of
the law, and the range covers 0.44 to 2.1 times the target at the worst
corners. The filter's edge follows Gm, so the tuning_sweep rows (at most
27 kHz at 0 V, at least 33 kHz at 1.2 V) should hold with room. Above about
0.6 V the tails carry several times their tuned current, the stack leaves
its room and the filter is no longer the designed one, which the
tuning_sweep bench will show.

Testbench
---------

``xschem/bias_tb.sch`` loads each tail output with a copy of the OTA's tail
diode and ``vbp`` with one follower source held at 0.55 V, and draws ibias
from vdd. ``benches/bias_bench.py`` runs it at one corner and fails a dead
cell, where a mirrored current is more than 50 % below its target. It
prints, at vtune 0.6 V, the follower source and each tail output against
their targets, the cell's supply and both cascode gates, and the tail
current at vtune 0, 0.6 and 1.2 V. ``signoff run signoff/gmc_filter.toml``
runs it at the six corners through the project's own stretch rows
``bias_*``.
