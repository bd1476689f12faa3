import shutil
import subprocess

import numpy as np
import pytest

from talvik.channel import COUNTER_VVP, counter_harness
from talvik.measure import counts_at, crossings
from talvik.ngspice import ROOT, SimulationError, read_table, run

VDD = 1.8
SAMPLE_RATE = 2.048e6
SAMPLE_PERIOD = 1.0 / SAMPLE_RATE
FIRST_SAMPLE_EDGE = 100e-9
RESET_RELEASE = 300e-9
SAMPLES = 12  # even, so the alternating counts average exactly


@pytest.fixture(scope="module")
def vvp():
    result = subprocess.run(["make", "-C", str(ROOT), "rtl"], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    return COUNTER_VVP


def deck(harness, ratio):
    """Bench clocks and reset around the harness, clk_vco at ratio x clk_sample."""
    vco_period = SAMPLE_PERIOD / ratio
    stop = FIRST_SAMPLE_EDGE + (SAMPLES + 6.75) * SAMPLE_PERIOD
    return f"""Counter d_cosim harness at {ratio} clk_vco edges per sample
{harness}
.param vdd={VDD}

* BENCH CLOCKS AND RESET
* clk_vco edges sit a quarter period away from the sample edges, so every count is exact.
vsample sample_source 0 pulse(0 {{vdd}} {FIRST_SAMPLE_EDGE} 100p 100p {SAMPLE_PERIOD / 2 - 100e-12} {SAMPLE_PERIOD})
rsample sample_source clk_sample 100
csample clk_sample 0 5f
vvco vco_source 0 pulse(0 {{vdd}} {FIRST_SAMPLE_EDGE + vco_period / 4} 100p 100p {vco_period / 2 - 100e-12} {vco_period})
rvco vco_source clk_vco 100
cvco clk_vco 0 5f
vreset reset_source 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 100e-12} {{vdd}})
rreset reset_source rst_n 100
creset rst_n 0 5f

xcounter clk_vco clk_sample rst_n count0 count1 count2 count3 count4 count5 valid
+ talvik_counter_cosim vdd={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {stop}
wrdata counter.dat v(clk_sample) v(valid) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
.endc
.end
"""


def simulate(tmp_path, vvp, ratio):
    run(deck(counter_harness(vvp), ratio), tmp_path, "counter")
    table = read_table(tmp_path / "counter.dat")
    time = table["time"]
    edges = crossings(time, table["v(clk_sample)"], VDD / 2)
    edges = edges[edges > RESET_RELEASE]
    bits = [table["v(count%d)" % bit] for bit in range(6)]
    words, flags = counts_at(time, bits, table["v(valid)"], edges + SAMPLE_PERIOD / 2, VDD / 2)
    rises = crossings(time, table["v(valid)"], VDD / 2)
    return edges, words, flags, rises


# LATENCY AND EXACT COUNT
def test_integer_ratio(tmp_path, vvp):
    edges, words, flags, rises = simulate(tmp_path, vvp, 39)
    assert len(edges) == SAMPLES + 6
    assert len(rises) == 1
    assert edges[4] < rises[0] < edges[4] + 1e-9, "valid must rise at clk_sample edge 5"
    assert not flags[:4].any() and flags[4:].all()
    assert (words[:4] == 0).all()
    assert (words[4:] == 39).all(), words


# ALTERNATING COUNT ACROSS THE WRAP
def test_half_ratio(tmp_path, vvp):
    edges, words, flags, rises = simulate(tmp_path, vvp, 60.5)
    assert len(rises) == 1 and edges[4] < rises[0] < edges[4] + 1e-9
    counts = words[flags]
    assert len(counts) == SAMPLES + 2
    assert set(counts) == {60, 61}, counts
    assert (np.diff(counts) != 0).all(), counts
    assert np.mean(counts) == 60.5


# BROKEN VVP
def test_missing_vvp(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        counter_harness(tmp_path / "absent.vvp")


def test_garbled_vvp(tmp_path, vvp):
    text = vvp.read_text().splitlines(keepends=True)
    garbled = tmp_path / "garbled.vvp"
    garbled.write_text("".join(text[:len(text) // 2]) + "this is not vvp code;\n")
    with pytest.raises(SimulationError, match="does not load"):
        counter_harness(garbled)


def test_wrong_top(tmp_path, vvp):
    plain = ROOT / "build" / "rtl" / "talvik_counter.vvp"
    copy = tmp_path / "plain.vvp"
    shutil.copy(plain, copy)
    with pytest.raises(SimulationError, match="root modules talvik_counter,"):
        counter_harness(copy)


def test_placeholder_left(tmp_path, vvp):
    harness = tmp_path / "harness.spice"
    harness.write_text(counter_harness(vvp))
    with pytest.raises(SimulationError, match="TALVIK_COUNTER_VVP"):
        counter_harness(vvp, harness)
