import pytest

from bench_runs import ROOT, build, printed, run
from conftest import kit_environment
from gmc_filter import buffer, sizing

RUNNER = ROOT / "benches" / "filter_bench.py"
RESPONSE = ROOT / "build" / "benches" / "gmc_filter_response_tb.spice"
NETLIST = ROOT / "build" / "spice" / "gmc_filter.spice"
TABLE = ROOT / "build" / "sizing" / "ota_corners.csv"


def test_supply_current_at_tt_matches_the_sizing_branches(tmp_path, monkeypatch):
    for key, value in kit_environment(OMP_NUM_THREADS="1").items():
        monkeypatch.setenv(key, value)
    build(RESPONSE, NETLIST, TABLE)
    figures = printed(run(RUNNER, RESPONSE, tmp_path / "filter", NETLIST))

    # five OTAs and the bias cell at the vtune that tunes one OTA, and both buffers, as the sizing's budget adds them
    corner = sizing.corner_named("tt")
    target = sizing.read_table(str(TABLE))["tt"]["gm_target"]
    bias = sizing.run_bias_corner(None, corner, target, str(tmp_path / "bias"))
    buffers = buffer.run_corner(buffer.CHOSEN, corner, str(tmp_path / "buffer"))
    branches = sizing.OTAS * bias["ota_supply_a"] + bias["bias_supply_a"] + buffers["supply_a"]

    assert figures["supply_current_ua"] == pytest.approx(branches * 1e6, rel=0.10)
    assert figures["vtune_v"] == pytest.approx(bias["tuned_vtune"], abs=0.05)
