import importlib.util
import pathlib
import random
import statistics

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_seeds", ROOT / "benches/logic/model_seeds.py")
seeds = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seeds)

TRIM_OUTPUT = """code1 = 144
code2 = 111
code3 = 86
code4 = 66
done = 1
cal_error = 0
cal_cycles = 923004
model_bin1_ps = 50.772
model_bin2_ps = 50.042
model_bin3_ps = 50.243
model_bin4_ps = 48.341
model_bin_error_ps = 1.659
hits = 369315
- benches/logic/turnip_bench.sv:253: Verilog $finish
"""


@pytest.fixture
def typical():
    return seeds.read_params(ROOT / "model/params/tt.txt")


def test_params_round_trip(typical, tmp_path):
    path = tmp_path / "copy.txt"
    seeds.write_params(typical, path, "copy")
    assert seeds.read_params(path) == typical


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("jitter_ps 1.023", "jitter_ps 1.0x"), "could not convert"),
    (lambda text: text.replace("jitter_ps 1.023", "jitter_ps 1.023 2"), "not a name and a value"),
    (lambda text: text.replace("jitter_ps 1.023\n", ""), "missing keys jitter_ps"),
    (lambda text: text + "jitter_ps 1\n", "repeated key"),
    (lambda text: text + "cell6_t0_ps 1\n", "unknown key"),
])
def test_garbled_params_fail(tmp_path, change, message):
    path = tmp_path / "bad.txt"
    path.write_text(change((ROOT / "model/params/tt.txt").read_text()))
    with pytest.raises(ValueError, match=message):
        seeds.read_params(path)


def test_delay_at_known_codes(typical):
    current = typical["cell1_i0_ua"] + sum(typical[f"cell1_w{bit}_ua"] for bit in range(8)
                                           if (145 >> bit) & 1)
    expected = typical["cell1_t0_ps"] + typical["cell1_q_ps_ua"] / current
    assert seeds.delay_ps(typical, 1, 145) == pytest.approx(expected)
    assert seeds.delay_ps(typical, 1, 0) > seeds.delay_ps(typical, 1, 255) + 400


def test_draw_spreads(typical):
    spread = seeds.SPREADS["slow_cold"]
    generator = random.Random(3)
    draws = [seeds.draw(typical, spread, generator) for _ in range(4000)]

    # Fixed delay at the code-255 spread, and the code-48 delay at its own spread
    t0 = [values["cell2_t0_ps"] for values in draws]
    assert statistics.stdev(t0) == pytest.approx(3.7, rel=0.08)
    at_48 = [seeds.delay_ps(values, 2, 48) for values in draws]
    assert statistics.stdev(at_48) == pytest.approx(13.1, rel=0.08)

    # Bit 7 holds 128 units of 2 %, the flop offset takes the larger figure
    bit7 = [values["cell3_w7_ua"] / typical["cell3_w7_ua"] - 1 for values in draws]
    assert statistics.stdev(bit7) == pytest.approx(0.02 / 128 ** 0.5, rel=0.08)
    offset = [values["flop4_offset_ps"] for values in draws]
    assert statistics.stdev(offset) == pytest.approx(2.35, rel=0.08)
    assert statistics.mean(offset) == pytest.approx(typical["flop4_offset_ps"], abs=0.15)


def test_parse_figures():
    figures = seeds.parse_figures(TRIM_OUTPUT)
    assert figures["code4"] == 66
    assert figures["model_bin4_ps"] == pytest.approx(48.341)
    with pytest.raises(ValueError, match="cal_cycles"):
        seeds.parse_figures(TRIM_OUTPUT.replace("cal_cycles = 923004\n", ""))


def test_quantile_and_worst():
    assert seeds.quantile([4.0, 1.0, 3.0, 2.0], 0.5) == pytest.approx(2.5)
    assert seeds.quantile([1.0, 2.0, 3.0], 1.0) == 3.0
    assert seeds.worst_error([50.0, 41.0, 57.0, 50.0]) == pytest.approx(9.0)
    assert seeds.worst_error([50.0, 57.0, 41.0, 50.0]) == pytest.approx(9.0)
    assert seeds.worst_error([59.5, 50.0, 50.0, 45.0]) == pytest.approx(9.5)
    with pytest.raises(ValueError):
        seeds.quantile([], 0.5)
