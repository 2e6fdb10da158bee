import pytest

from bench_runs import CORNERS, ROOT, build, header
from benches import filter_bench
from benches.runner import assemble
from conftest import kit_environment
from gmc_filter import bias, buffer
from sim import ngspice
from sim.corners import corner_named

RESPONSE = ROOT / "build" / "benches" / "gmc_filter_response_tb.spice"
NETLIST = ROOT / "build" / "spice" / "gmc_filter.spice"
TABLE = ROOT / "build" / "sizing" / "ota_corners.csv"

# how far the filter's own tuning may sit from the vtune that tunes one OTA on the bias cell
VTUNE_AGREEMENT = 0.05

SUPPLY = """.control
alter @vtune[dc] = {vtune}
op
* watch
let supply_current_ua = -i(vdd) * 1e6
print supply_current_ua
wrnodev start.ic
.endc
"""

# one step of the response bench's bisection, at a fixed vtune
EDGE = """alter @vtune[dc] = {vtune}
op
* watch
ac lin 1 1 1
let dc_db = db(v(voutp) - v(voutn))
set dc_db = "$&dc_db"
ac dec 200 10k 200k
let gain_db = db(v(voutp) - v(voutn))
let floor = $dc_db - 0.5
* edge
let {name} = edge_hz
print {name}
"""


def filter_run(folder, control, start=None):
    """The response bench's circuit at tt with our own control block; every op must sit at vcm."""
    folder.mkdir(parents=True, exist_ok=True)
    circuit = RESPONSE.read_text().split("\n.control", 1)[0]
    values = [f".param vdd={CORNERS['tt']['vdd']}"] + ([f".include {start}"] if start else [])
    text = assemble(filter_bench.expand(circuit + "\n" + control), header(folder, CORNERS["tt"]), NETLIST, values)
    deck = folder / "filter.cir"
    deck.write_text(text)
    figures = ngspice.run_all(str(deck), str(folder))
    off = {node: value for node, value in filter_bench.worst_cm(figures, deck.name).items()
           if value > filter_bench.CM_WINDOW_MV}
    assert not off, f"the filter's operating point is off vcm by {off} mV"
    return dict(figures)


@pytest.fixture(scope="module")
def budget(bias_at_tt, tmp_path_factory):
    """Five OTAs and the bias cell at the vtune that tunes one OTA, and both buffers, as the budget adds them."""
    folder = tmp_path_factory.mktemp("buffer")
    with pytest.MonkeyPatch.context() as patch:
        for key, value in kit_environment(OMP_NUM_THREADS="1").items():
            patch.setenv(key, value)
        buffers = buffer.run_corner(buffer.CHOSEN, corner_named("tt"), str(folder))
    return bias.OTAS * bias_at_tt["ota_supply_a"] + bias_at_tt["bias_supply_a"] + buffers["supply_a"]


@pytest.fixture(scope="module")
def filter_at_tt(bias_at_tt, tmp_path_factory):
    """The filter at the bias deck's tuned vtune: its supply current, and the edge 50 mV either side of it.

    The operating point from zero volts needs gmin stepping, so it is solved once and starts the edge run.
    """
    build(RESPONSE, NETLIST, TABLE)
    vtune = bias_at_tt["tuned_vtune"]
    folder = tmp_path_factory.mktemp("filter")
    with pytest.MonkeyPatch.context() as patch:
        for key, value in kit_environment(OMP_NUM_THREADS="1").items():
            patch.setenv(key, value)
        figures = filter_run(folder / "supply", SUPPLY.format(vtune=vtune))
        start = ngspice.write_nodesets(str(folder / "supply" / "start.ic"), str(folder / "start.nodeset"))
        steps = "".join(EDGE.format(vtune=vtune + sign * VTUNE_AGREEMENT, name=name)
                        for sign, name in ((-1, "edge_below_hz"), (1, "edge_above_hz")))
        figures.update(filter_run(folder / "edge", ".control\n" + steps + ".endc\n", start))
    return figures


def test_supply_current_at_tt_matches_the_sizing_branches(filter_at_tt, budget):
    assert filter_at_tt["supply_current_ua"] == pytest.approx(budget * 1e6, rel=0.10)


def test_filter_tunes_within_50_mv_of_the_bias_cell(filter_at_tt):
    # The edge rises with vtune, so the bench's bisection lands within 50 mV of the bias deck's vtune
    # exactly when the edge 50 mV below it is under the target and the edge 50 mV above it is over.
    target = filter_bench.EDGE_TARGET_HZ
    assert filter_at_tt["edge_below_hz"] < target < filter_at_tt["edge_above_hz"], filter_at_tt
