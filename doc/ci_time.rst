CI time
=======

CI runs ``.ci/run`` in a fresh clone, and the run must end within 60
minutes on a machine with 2 cores. We hold it to 50. Each part has a budget
in wall minutes on 2 cores, from the section "CI time" of the Architecture
of the gm-C anti-aliasing filter and its SG13G2 primitives.

Whole run
---------

``.ci/run`` ran in a clone of commit 3986a7f with an empty HOME, pinned to
two cores with ``taskset -c 0,1`` and timed with ``/usr/bin/time``, on a
machine where ``nproc`` gives 8. It ended with exit status 0 in 1045.4 s of
wall time (17.4 minutes) and 2005 s of CPU (33.4 minutes), user plus system
time. Other simulations ran on other cores of the machine at the same time.
``signoff run signoff/primitives.toml`` ended in SIGNOFF PASS and ``signoff
run signoff/gmc_filter.toml`` in SIGNOFF OPEN, with only the rows of
``signoff/pending`` open. Its spec check took 725 s and its faults check
82 s. The same run took 13.4 minutes on commit ac6c50d, before the start-up
and switched-load benches (spec check 495 s), 13.2 minutes on commit
6a81729, before the noise bench, and 24.2 minutes on commit 3c605ce, before
the unit tests and the buffer bench were cut.

Every figure here was taken on the schematic. Extracted netlists run slower,
so the whole run is timed again on the extracted block when the filter is
laid out.

Parts
-----

Each part was timed on its own, pinned to two cores, on commit 6a81729
unless the table names another. The unit tests took 118 s in the whole run
on commit 3986a7f (789 passed, 4 xfailed), with the tests of the noise,
start-up and switched-load benches, the estimate and the split that joined
them. signoff keeps as many
simulations going as the process may use cores, so under ``taskset`` it runs
two at once. Every ``signoff sim`` is on ``signoff/gmc_filter.toml`` with
``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 40

   * - Part
     - Budget (wall min)
     - Wall (min)
     - CPU (min)
     - Run
   * - Setup: pip and tool checks
     - 2.6
     - 0.03
     - 0.03
     - ``python3 -m pip install -r requirements.txt`` with every package
       already installed on this machine; a machine that must fetch them
       takes longer
   * - Build: tables, sizing, netlists, layouts, decks
     - 2
     - 1.45
     - 2.18
     - ``make WORKERS=2`` in a fresh clone
   * - Unit tests and project checks
     - 4
     - 2.0
     - 3.8
     - ``python3 -m pytest -q -n 2 --dist loadgroup tests`` (117 s in the
       whole run), with ``checks/cap_centroids.py``, the extraction of the
       capacitor array and ``make check-layout`` (2 s together)
   * - primitives.toml
     - 1
     - 0.62
     - 0.79
     - ``signoff run signoff/primitives.toml``
   * - gmc_filter.toml: DRC, LVS, PEX of the whole block
     - 5
     - not built
     - not built
     - reported N/A, because no cell of the filter is laid out
   * - response, tuning_sweep, OTA benches, bias at 6 corners
     - 3.5
     - 2.88
     - 5.22
     - not timed again; the figure is from commit 09d58ee
   * - buffer at 6 corners
     - 1.5
     - 1.26
     - 2.48
     - ``signoff sim ... buffer`` on commit 242d458
   * - Monte Carlo, 30 samples of the response bench
     - 4
     - 3.56
     - 6.78
     - not timed again; the figure is from commit 09d58ee
   * - thd at 6 corners
     - 3
     - 1.40
     - 2.69
     - ``signoff sim ... thd`` on commit 900f897
   * - noise at 6 corners
     - 1
     - 0.57
     - 1.10
     - ``signoff sim ... noise`` on commit 5fda089
   * - startup and switched_load at 6 corners
     - 5
     - 3.8
     - not taken
     - the growth of the spec check from commit ac6c50d to 3986a7f in the
       whole runs; alone, ``signoff sim ... startup`` took 2.3 and
       ``switched_load`` 3.3 minutes of wall time on the sources of commit
       c5e81c0, each while other runs shared the machine, and a
       switched_load corner costs about 55 s of CPU against the plan's 50
   * - Faults of the filter
     - 15
     - 1.34
     - not taken
     - attenuator_m2_half only (rebuild of the netlists, thd at 6 corners),
       as signoff printed it in the whole run (80 s)
   * - KLayout extraction and re-simulation
     - 2
     - not built
     - not built
     -

In the whole run, the spec check of ``signoff/gmc_filter.toml`` took 468 s
and its faults check 80 s, as signoff printed them. signoff takes the
result of the spec check without the fault from the same run, so a fault
costs only its own rebuild and bench. Run alone with ``--only faults``, the
check first ran the whole spec on a clean copy (611 s).

The unit tests came down from 9.1 minutes in three ways. A klayout start
with the kit takes about 2 s, and the layout tests made about 90 of them, so
each module now draws its cases in one klayout process
(``tests/cases/klayout_batch.py``), each case still checked on its own exit
status and output. No test runs a bench of the filter or the buffer on the
real block any more, except the one comparison of each figure with a second
simulation at tt. The bias deck at tt now runs once for the three modules
that need it. The tests run in two pytest-xdist workers, a module to a
worker. The same tests without ``-n 2`` take 189 s.

The buffer bench came down from 6.2 minutes by recording half an input
period (50 us) at a 5 ns step instead of 110 us at 2 ns (the output buffer
note, Testbench). The thd bench records 8 periods after 4 of settling at a
0.5 us step and costs about 26 s of CPU a corner, against the plan's
estimate of 10 ms a step.

Total
-----

The parts built today take 17.4 minutes of the 50. If the parts not built
yet take their budgets (extraction checks 5, the four remaining faults
13.7, KLayout extraction 2), the whole comes to about 38 minutes on the
schematic, before the slowdown of extracted netlists.
