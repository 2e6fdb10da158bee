# SG13G2 primitives and gm-C anti-aliasing filter

We are building a fully differential gm-C anti-aliasing filter for a
cavitation-monitoring ASIC on IHP SG13G2. It is a third-order Chebyshev
low-pass whose ripple-band edge is tuned to 30 kHz, for 1.08 to 1.32 V,
-40 to 125 C, 50 uA and 0.04 mm2. The filter is drawn from `sg13g2_primitives`,
our own Python library of layout primitives (guard rings, unit-capacitor
arrays, common-centroid pairs, cascoded mirrors and dense device rows), which places and wires
the kit's SG13_dev PCells with KLayout. The library carries no
filter-specific choice, because the preamplifier and shaper of the next
release are built from it too.

## Commands

On a fresh machine of this project's kind:

```
make         # every layout, netlist and view, from source, into build/
make test    # unit tests, the layout rule check, then signoff on both configurations
```

`make` also writes the gm/ID tables, the netlists of the OTA, its bias cell
and the output buffer from their templates, the OTA's bias and Gm target at
each corner, the filter's netlist (its xschem schematic joined with those
cells and the capacitor array), and the testbench netlists. The filter's
benches tune vtune once a run and are run by `benches/filter_bench.py`, at
six corners and over 30 mismatch samples at tt by `signoff`. The capacitor array and the OTA's device rows are drawn at
the sizes that the sizing writes. `make pictures` redraws the PNGs of the
rows in `doc/` from their GDS. `make sizing` runs the OTA and
buffer sizing studies, the sizing rules, and the bias cell and supply budget
at the six corners (about fifteen minutes on four cores). It is not part of
`make test`, because some of its rules are still open in `signoff/pending`.

`.ci/run` installs the Python packages in `requirements.txt`, checks the
tools and the kit, and calls `make test`. It ends by printing
`signoff/pending`, the list of items that are open now.

## Tools

| Tool | Use |
|---|---|
| KLayout with the kit's SG13_dev PCells | drawing (`klayout -zz -r`) |
| ngspice with the kit's PSP models | benches |
| xschem | testbench schematics, netlisted in batch mode |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| `signoff` | the project's sign-off |
| Python 3.11 with klayout, numpy, scipy, jinja2, pytest, pytest-xdist | generators, sizing, checks and tests |

`signoff run signoff/NAME.toml` judges what `make` built. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending` with its reason.

The kit lives in `$PDK_ROOT/ihp-sg13g2`. The machine sets `PDK` to another
kit, so the Makefile and `.ci/run` set `PDK=ihp-sg13g2` and stop with the
name of the missing file when `psp103.osdi` is not found.

## Layout

| Folder | Contents |
|---|---|
| `sg13g2_primitives/` | the layout library, one cell generator per file |
| `sim/` | the ngspice runner, the corners and limits of `signoff/gmc_filter.limits.toml`, and the reader of corner tables |
| `gmc_filter/` | filter synthesis, gm/ID tables, one sizing module a cell (`ota.py`, `bias.py`, `buffer.py`), the supply and offset budgets (`budgets.py`), netlists and layout, with every netlist and deck as a template in `templates/` |
| `xschem/` | symbols, the filter schematic and testbench schematics |
| `benches/` | bench runners, their shared control scripts and `fft.py` |
| `checks/` | the project's own layout and response checks |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `views/` | LEF and Verilog-A views |
| `doc/` | design notes and `design_review.rst` |
| `tests/` | unit tests, `cases/` (inputs we write), `fixtures/` (files from elsewhere), `faults/` (planted faults) |

Imports run one way. `benches/` and `checks/` use `gmc_filter/`, which uses
`sim/` and `sg13g2_primitives/`, and no two modules import each other.
`tests/test_imports.py` reads every module and fails on an import against
that order.
