import math
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from bench_runs import ROOT, RUNNER_ENVIRONMENT, build, printed, run
from benches import fft
from cases.fft_records import AMPLITUDE, FREQUENCY, sine, write
from gmc_filter import synthesis

FFT = ROOT / "benches" / "fft.py"
RUNNER = ROOT / "benches" / "filter_bench.py"
THD = ROOT / "build" / "benches" / "gmc_filter_thd_tb.spice"
NETLIST = ROOT / "build" / "spice" / "gmc_filter.spice"
IDEAL = ROOT / "tests" / "cases" / "gmc_filter_ideal.spice"
RECORDS = ROOT / "tests" / "cases" / "fft"
FOURIER = re.compile(r"No\. Harmonics: 10, THD: (\S+) %")
SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def limit_pct():
    with open(ROOT / "signoff" / "gmc_filter.limits.toml", "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    (spec,) = [spec for spec in specs if spec["name"] == "thd_pct"]
    return spec["max"]


def analysed(path, frequency=FREQUENCY):
    return fft.analyse(*fft.read(path), frequency)


def cli(path, frequency=FREQUENCY):
    return subprocess.run([sys.executable, str(FFT), str(path), "--frequency", str(frequency)], cwd=ROOT,
                          env=RUNNER_ENVIRONMENT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def thd_deck():
    build(THD)
    return THD


# THD of synthetic records

def test_one_percent_third_harmonic(tmp_path):
    record = write(tmp_path / "record.txt", *sine({3: 0.01}))
    figures = analysed(record)
    assert figures["thd_pct"] == pytest.approx(1.00, abs=0.01)
    assert figures["record_periods"] == 8
    assert printed(cli(record))["thd_pct"] == pytest.approx(1.00, abs=0.01)


@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_just_inside_and_just_past_the_limit(tmp_path, share, passes):
    record = write(tmp_path / "record.txt", *sine({3: share}))
    assert (analysed(record)["thd_pct"] <= limit_pct()) == passes


@pytest.mark.parametrize("second, third", [(0.005, 0.002), (0.002, 0.005)])
def test_two_harmonics_either_way(tmp_path, second, third):
    record = write(tmp_path / "record.txt", *sine({2: second, 3: third}, offset=0.02))
    figures = analysed(record)
    assert figures["thd_pct"] == pytest.approx(100 * math.hypot(0.005, 0.002), rel=1e-4)
    assert figures["hd2_db"] == pytest.approx(20 * math.log10(second), abs=0.01)
    assert figures["hd3_db"] == pytest.approx(20 * math.log10(third), abs=0.01)
    assert figures["worst_harmonic"] == (2 if second > third else 3)
    assert figures["worst_harmonic_db"] == pytest.approx(20 * math.log10(0.005), abs=0.01)
    assert figures["amplitude_v"] == pytest.approx(AMPLITUDE, rel=1e-6)


# records that must fail

def half_period(folder):
    return write(folder / "half.txt", *sine(periods=7.5))


def dropped_point(folder):
    time, value = sine()
    return write(folder / "dropped.txt", np.delete(time, 800), np.delete(value, 800))


def good(folder):
    return write(folder / "good.txt", *sine({3: 0.01}))


BAD = {
    "half_period": (half_period, FREQUENCY, r"7\.5 periods of 10000 Hz"),
    "unequal_steps": (dropped_point, FREQUENCY, r"steps are not equal"),
    "missing": (lambda folder: folder / "absent.txt", FREQUENCY, r"missing record .*absent\.txt"),
    "empty": (lambda folder: RECORDS / "empty.txt", FREQUENCY, r"empty\.txt: no data lines"),
    "garbled": (lambda folder: RECORDS / "garbled.txt", FREQUENCY, r"garbled\.txt:3: '-5\.6312438le-02' is not a number"),
    "nan": (lambda folder: RECORDS / "nan.txt", FREQUENCY, r"nan\.txt:3: 'nan' is not finite"),
    "infinite_frequency": (good, math.inf, r"positive, finite frequency"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_record_fails_in_python(tmp_path, case):
    make, frequency, message = BAD[case]
    with pytest.raises(fft.RecordError, match=message):
        analysed(make(tmp_path), frequency)


@pytest.mark.parametrize("case", BAD)
def test_bad_record_fails_on_the_command_line(tmp_path, case):
    make, frequency, message = BAD[case]
    result = cli(make(tmp_path), frequency)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert re.search(message, result.stderr)


def test_nan_in_arrays_fails():
    time, value = sine()
    value[5] = math.nan
    with pytest.raises(fft.RecordError, match="not finite"):
        fft.analyse(time, value, FREQUENCY)


# settling of the last two periods

@pytest.mark.parametrize("drift, settled", [(0.99e-4, True), (1.01e-4, False)])
def test_settling_just_inside_and_just_past(tmp_path, drift, settled):
    time, value = sine({3: 0.01})
    # a slow ramp puts every point of the last period exactly drift of the amplitude above the one before
    value = value + drift * AMPLITUDE * FREQUENCY * (time - time[0])
    record = write(tmp_path / "record.txt", time, value)
    if settled:
        assert analysed(record)["settling_ratio"] == pytest.approx(drift, rel=1e-3)
    else:
        with pytest.raises(fft.RecordError, match="has not settled"):
            analysed(record)


def test_transient_in_the_first_periods_passes(tmp_path):
    time, value = sine({3: 0.01})
    value = value + 0.05 * AMPLITUDE * np.exp(-(time - time[0]) * FREQUENCY * 3)
    assert analysed(write(tmp_path / "record.txt", time, value))["settling_ratio"] < 1e-6


# the ideal ladder with a cubic output buffer

def ladder_gain(vtune, frequency):
    """Magnitude of the ideal ladder's linear response at its tuned vtune."""
    match = re.search(r"^\.param (.*)$", IDEAL.read_text(), re.MULTILINE)
    values = {}
    for item in match.group(1).split():
        name, value = item.split("=")
        values[name] = float(value.rstrip("pnu")) * SCALE.get(value[-1], 1.0)
    gm = values["gm_scale"] * values["gm0"] * math.exp((vtune - 0.6) / 0.25)
    ladder = synthesis.Ladder(capacitance={"v1": values["c1"], "vL": values["cl"], "v3": values["c1"]}, gm=gm)
    return abs(ladder.response([frequency])[0])


@pytest.mark.parametrize("k3", [0.0, 4.0])
def test_cubic_buffer_matches_the_hand_calculation(thd_deck, tmp_path, k3):
    ladder = tmp_path / "ladder.spice"
    text, count = re.subn(r"\bk3=\S+", f"k3={k3:g}", IDEAL.read_text(), count=1)
    assert count == 1
    ladder.write_text(text)
    figures = printed(run(RUNNER, thd_deck, tmp_path, ladder))

    # the sources drive +amplitude and -amplitude, so the differential input is twice it
    drive = 2 * float(re.search(r"\bamplitude=(\S+)", thd_deck.read_text()).group(1))
    swing = drive * ladder_gain(figures["vtune_v"], figures["thd_f0_hz"])
    fundamental = swing + 3 * k3 * swing ** 3 / 4
    assert figures["amplitude_v"] == pytest.approx(fundamental, rel=2e-3)

    if k3:
        third = (k3 * swing ** 3 / 4) / fundamental
        assert 10 ** (figures["hd3_db"] / 20) == pytest.approx(third, rel=0.03)
        assert figures["thd_pct"] == pytest.approx(100 * third, rel=0.03)
        assert figures["worst_harmonic"] == 3
        assert figures["hd2_db"] < -100
    else:
        assert figures["thd_pct"] < 0.001


# against ngspice's fourier on the real filter

def test_thd_agrees_with_ngspice_fourier(thd_deck, tmp_path):
    build(NETLIST)
    figures = printed(run(RUNNER, thd_deck, tmp_path, NETLIST, "tt"))
    log = (tmp_path / "run" / "bench" / "ngspice.log").read_text()
    match = FOURIER.search(log)
    assert match, "the bench's ngspice log holds no fourier THD line"
    assert figures["thd_pct"] == pytest.approx(float(match.group(1)), rel=0.02)
