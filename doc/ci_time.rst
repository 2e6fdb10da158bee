CI time
=======

CI runs ``make test`` in a fresh clone, and the run must end within 60
minutes on a machine with 2 cores. We hold it to 50. We timed every part
on commit 09d58ee in a clone of its own, on a machine where ``nproc``
gives 8. Every command was
pinned to two cores with ``taskset -c 0,1`` and timed with
``/usr/bin/time``, with ``PDK_ROOT=/opt/pdk``, ``PDK=ihp-sg13g2`` and an
empty HOME. Each figure is from one run, and other simulations were running
on the machine at the same time, so the wall times may read a little long.

signoff takes as many cores as the process may run on, so under ``taskset``
it keeps two simulations going at once. Each bench was run at its six
corners with ``signoff sim signoff/gmc_filter.toml BENCH --schematic``.
Note that the response bench also carries the 30 mismatch samples of its
Monte Carlo rows, so ``sim`` runs them too unless it is given
``--samples 0``. We timed its corners with ``--samples 0`` and the samples
on their own with ``--corner tt --samples 30``, which also runs the plain
tt point (31 runs).

Parts
-----

CPU time is user plus system time. The plan's figures are those of the
section "CI time" of the Architecture of the gm-C anti-aliasing filter and
its SG13G2 primitives. The plan gives the benches per corner (response 0.5,
tuning_sweep 0.3, the three OTA benches together 0.2, noise 0.5, thd 1.8,
startup 1), and the plan column holds six times that. Every ``signoff sim``
below is on ``signoff/gmc_filter.toml``.

.. list-table::
   :header-rows: 1
   :widths: 26 10 11 11 42

   * - Part
     - Plan (CPU min)
     - CPU (min)
     - Wall on 2 cores (min)
     - Run
   * - Build: gm/ID tables, corner table, netlists, layouts, testbench decks
     - 3
     - 2.14
     - 1.34
     - ``make WORKERS=2``
   * - Unit tests and project checks
     - 3
     - 12.69
     - 9.09
     - ``python3 -m pytest -q tests --durations=15`` (12.65 CPU, 9.06
       wall), then ``make build/extracted/cap_array.spice``,
       ``checks/cap_centroids.py`` and ``make check-layout`` (0.04 CPU
       together)
   * - primitives.toml: DRC, LVS, PEX, benches, fault
     - 4
     - 0.81
     - 0.62
     - ``signoff run signoff/primitives.toml``, timed again when the
       dense rows and the 21 um array joined it (below)
   * - gmc_filter.toml: DRC, LVS, PEX
     - 6
     - not built yet
     - not built yet
     - ``signoff run signoff/gmc_filter.toml`` reports them N/A, because no
       cell of the filter is laid out
   * - response, 6 corners
     - 3.0
     - 1.31
     - 0.68
     - ``signoff sim ... response --schematic --samples 0``
   * - tuning_sweep, 6 corners
     - 1.8
     - 2.38
     - 1.37
     - ``signoff sim ... tuning_sweep --schematic``
   * - OTA benches (gm_vd, integrator, ota_ac), 6 corners
     - 1.2
     - 1.39
     - 0.74
     - ``signoff sim ... gm_vd --schematic`` (0.49 CPU), and the same for
       ``integrator`` (0.43) and ``ota_ac`` (0.46)
   * - bias, 6 corners
     - none
     - 0.14
     - 0.09
     - ``signoff sim ... bias --schematic``
   * - buffer, 6 corners
     - none
     - 12.26
     - 6.24
     - ``signoff sim ... buffer --schematic``
   * - noise, 6 corners
     - 3.0
     - not built yet
     - not built yet
     -
   * - thd, 6 corners
     - 10.8
     - not built yet
     - not built yet
     -
   * - startup, 6 corners
     - 6.0
     - not built yet
     - not built yet
     -
   * - Monte Carlo, 30 samples of the response bench
     - 15
     - 6.78
     - 3.56
     - ``signoff sim ... response --corner tt --schematic --samples 30``
   * - switched_load, 6 corners
     - 7
     - not built yet
     - not built yet
     -
   * - Faults of the filter (attenuator, plate short twice, dummy ring)
     - 39
     - not built yet
     - not built yet
     -
   * - KLayout extraction and re-simulation
     - 3
     - not built yet
     - not built yet
     -

The primitives' run was timed again in the landing that added the four
dense rows and signed off the array at 21 um, with ``taskset -c 4,5`` and
``/usr/bin/time``: 37.0 s of wall time and 48.9 s of CPU (faults 23 s,
spec 13 s, drc 10 s, lvs and pex 7 s each, as signoff prints them), against
the plan's budget of one minute on 2 cores. The other rows were not run
again for that landing.

The bench and Monte Carlo rows add up to 24.26 CPU and 12.69 wall minutes.
The whole ``signoff run signoff/gmc_filter.toml``, which runs all of them
at once, took 25.58 CPU and 12.93 wall minutes and ended in
SIGNOFF OPEN.

Total
-----

CI today is the build, the unit tests and checks, and the two sign-off
runs. Measured that way on commit 09d58ee, it takes 41.2 CPU minutes and
24.0 minutes of wall time on 2 cores, against 31 CPU minutes that the plan
gives the same parts. If the parts not built yet take what the plan gives
them (74.8 CPU minutes), the whole comes to 116 CPU minutes against the
plan's 106. If the new parts keep both cores busy, as the benches do today,
CI takes about 61 minutes on 2 cores, just over the 60 minute limit.

Most of the time goes to the unit tests (12.7 CPU minutes, four times the
plan) and the buffer bench (12.3 CPU minutes, which the plan does not
list), whose transient of the held samples runs 110 us at a 2 ns step at
every corner. The slowest tests are the module fixture of
``tests/test_buffer.py`` (119 s, the same buffer bench at tt),
``test_filter_against_monte_carlo`` (103 s) and
``test_supply_current_at_tt_matches_the_sizing_branches`` (39 s).
