import numpy as np
import pytest
from scipy.special import sici

from conftest import run_post, write_table
from turnip.measure import MeasureError
from turnip.measure import jitter

FREQUENCY = np.logspace(3, 10, 141)             # 20 points a decade, as .noise dec 20
LOW, HIGH = 1e3, 1e10


def ramp_variance(psd, ramp):
    """Band-limited integral of a white PSD times |sin(pi f T) / (pi f)|^2, in closed form."""
    a = np.pi * ramp

    def primitive(f):
        return (-np.sin(a * f) ** 2 / f + a * sici(2 * a * f)[0]) / np.pi ** 2

    return psd * (primitive(HIGH) - primitive(LOW))


# RAMP STAGE

@pytest.mark.parametrize("ramp", [150e-12, 275e-12, 500e-12])
def test_white_current_noise_over_a_ramp(ramp):
    psd, current = 6.25e-24, 80e-6
    density = np.full(FREQUENCY.size, np.sqrt(psd))
    measured = jitter.ramp_jitter(FREQUENCY, density, ramp, current)
    assert measured == pytest.approx(np.sqrt(psd * ramp / 2) / current, rel=0.02)
    assert measured == pytest.approx(np.sqrt(ramp_variance(psd, ramp)) / current, rel=1e-3)


def test_white_noise_charge_matches_a_time_domain_integral():
    # One-sided PSD S integrated on a capacitor for T gives a charge variance S T / 2
    rng = np.random.default_rng(11)
    psd, ramp, step = 4e-24, 275e-12, 1e-12
    samples = rng.normal(0.0, np.sqrt(psd / (2 * step)), size=(20000, int(ramp / step)))
    charge = samples.sum(axis=1) * step
    assert np.std(charge) == pytest.approx(np.sqrt(psd * ramp / 2), rel=0.02)


def test_ramp_jitter_scales_with_current():
    density = np.full(FREQUENCY.size, 2.5e-12)
    one = jitter.ramp_jitter(FREQUENCY, density, 275e-12, 40e-6)
    two = jitter.ramp_jitter(FREQUENCY, density, 275e-12, 80e-6)
    assert one == pytest.approx(2 * two)


# INVERTER STAGE

def test_flat_psd_over_slew():
    density, slew = 5e-8, 3e10
    measured = jitter.inverter_jitter(FREQUENCY, np.full(FREQUENCY.size, density), slew)
    assert measured == pytest.approx(np.sqrt(density ** 2 * (HIGH - LOW)) / slew, rel=1e-4)


def test_flicker_psd_is_interpolated_log_log():
    # Density squared falls as 1/f, whose integral is S0 f0 ln(high / low)
    density = 4e-7 * np.sqrt(1e6 / FREQUENCY)
    measured = jitter.inverter_jitter(FREQUENCY, density, 2.4e10)
    expected = np.sqrt(1.6e-13 * 1e6 * np.log(HIGH / LOW)) / 2.4e10
    assert measured == pytest.approx(expected, rel=1e-3)


def test_band_outside_the_data_is_not_counted():
    frequency = np.logspace(2, 11, 181)
    density = np.full(frequency.size, 5e-8)
    measured = jitter.inverter_jitter(frequency, density, 3e10)
    assert measured == pytest.approx(5e-8 * np.sqrt(HIGH - LOW) / 3e10, rel=1e-4)


@pytest.mark.parametrize("frequency", [np.logspace(4, 10, 121), np.logspace(3, 9, 121)])
def test_data_short_of_the_band_fail(frequency):
    with pytest.raises(MeasureError, match="do not cover"):
        jitter.inverter_jitter(frequency, np.full(frequency.size, 5e-8), 3e10)


def test_root_sum_square():
    assert jitter.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)


# FILES

def test_read_stages(cases):
    stages = jitter.read_stages(cases / "jitter" / "stages.txt")
    assert [(stage.name, stage.kind) for stage in stages] == [
        ("buffer", "inverter"), ("cell", "ramp"), ("output", "inverter")]
    assert stages[1].current == pytest.approx(80e-6)
    assert stages[2].slew == pytest.approx(2.4e10)


@pytest.mark.parametrize("rows, message", [
    ("a inverter 0 0 0\n", "nonzero"),
    ("a ramp 0 0 80e-6\n", "nonzero"),
    ("a ramp 0 275 80e-6\n", "too long"),
    ("a buffer 3e10 0 0\n", "kind"),
    ("a inverter fast 0 0\n", "non-numeric"),
    ("a inverter 3e10 0\n", "fields"),
    ("a inverter 3e10 0 0\na inverter 3e10 0 0\n", "twice"),
    ("", "no stages"),
])
def test_bad_stages_fail(tmp_path, rows, message):
    path = tmp_path / "stages.txt"
    path.write_text("stage kind slew_v_per_s ramp_s current_a\n" + rows)
    with pytest.raises(MeasureError, match=message):
        jitter.read_stages(path)


def test_stages_without_header_fail(tmp_path):
    path = tmp_path / "stages.txt"
    path.write_text("buffer inverter 3e10 0 0\n")
    with pytest.raises(MeasureError, match="header"):
        jitter.read_stages(path)


@pytest.mark.parametrize("columns, message", [
    ({"frequency": FREQUENCY}, "onoise_spectrum"),
    ({"frequency": FREQUENCY[::-1], "onoise_spectrum": np.full(141, 1e-8)}, "ascending"),
    ({"frequency": FREQUENCY, "onoise_spectrum": np.full(141, -1e-8)}, "negative"),
])
def test_bad_noise_file_fails(tmp_path, columns, message):
    path = tmp_path / "noise_a.txt"
    write_table(path, columns)
    with pytest.raises(MeasureError, match=message):
        jitter.read_noise(path)


# SHARED SOURCES

def test_shared_part_is_the_quadrature_difference():
    assert jitter.shared_part(5.0, 4.0) == pytest.approx(3.0)
    assert jitter.shared_part(5.0, 5.0) == 0.0


def test_quiet_above_full_fails():
    with pytest.raises(MeasureError, match="exceeds"):
        jitter.shared_part(4.0, 5.0)


def test_shared_parts_add_linearly():
    values = {"buffer": 0.1, "ramp": 0.5, "detector": 0.7}
    shared = {"ramp": ("mirror", 0.3), "detector": ("mirror", 0.4)}
    # own parts 0.4 and sqrt(0.33), shared parts 0.3 + 0.4 in line
    expected = np.sqrt(0.1 ** 2 + 0.4 ** 2 + 0.33 + 0.7 ** 2)
    assert jitter.path_jitter(values, shared) == pytest.approx(expected)


def test_wholly_shared_stages_add_as_numbers():
    values = {"ramp": 0.3, "detector": 0.4}
    shared = {"ramp": ("mirror", 0.3), "detector": ("mirror", 0.4)}
    assert jitter.path_jitter(values, shared) == pytest.approx(0.7)
    assert jitter.path_jitter(values) == pytest.approx(0.5)


def test_two_sources_add_in_quadrature():
    values = {"a": 3.0, "b": 3.0, "c": 4.0, "d": 4.0}
    shared = {"a": ("one", 3.0), "b": ("one", 3.0), "c": ("two", 4.0), "d": ("two", 4.0)}
    assert jitter.path_jitter(values, shared) == pytest.approx(10.0)


def test_stage_order_does_not_matter():
    values = {"buffer": 0.1, "ramp": 0.5, "detector": 0.7, "complement": 0.2}
    shared = {"ramp": ("mirror", 0.3), "detector": ("mirror", 0.4)}
    swapped = dict(reversed(list(values.items())))
    assert jitter.path_jitter(swapped, shared) == pytest.approx(jitter.path_jitter(values, shared))


def test_shared_part_of_an_unknown_stage_fails():
    with pytest.raises(MeasureError, match="unknown"):
        jitter.path_jitter({"ramp": 0.5}, {"detector": ("mirror", 0.4)})


def test_read_stages_with_shared_column(tmp_path):
    path = tmp_path / "stages.txt"
    path.write_text("stage kind slew_v_per_s ramp_s current_a shared\n"
                    "buffer inverter 3e10 0 0 -\n"
                    "ramp ramp 0 2.75e-10 8e-05 mirror\n"
                    "detector inverter 4e9 0 0 mirror\n")
    stages = jitter.read_stages(path)
    assert [stage.shared for stage in stages] == [None, "mirror", "mirror"]


def test_read_stages_with_columns_swapped(tmp_path):
    path = tmp_path / "stages.txt"
    path.write_text("shared current_a ramp_s slew_v_per_s kind stage\n"
                    "- 0 0 3e10 inverter buffer\n"
                    "mirror 8e-05 2.75e-10 0 ramp ramp\n"
                    "mirror 0 0 4e9 inverter detector\n")
    stages = jitter.read_stages(path)
    assert [(stage.name, stage.kind, stage.shared) for stage in stages] == [
        ("buffer", "inverter", None), ("ramp", "ramp", "mirror"), ("detector", "inverter", "mirror")]
    assert stages[1].ramp == pytest.approx(2.75e-10)
    assert stages[2].slew == pytest.approx(4e9)


@pytest.mark.parametrize("header, rows, message", [
    ("shared", "a inverter 3e10 0 0 mirror\nb inverter 3e10 0 0 -\n", "only one stage"),
    ("shared", "a inverter 3e10 0 0 mi-rror\nb inverter 3e10 0 0 mi-rror\n", "plain word"),
    ("shared", "a inverter 3e10 0 0\n", "fields"),
    ("shared shared", "a inverter 3e10 0 0 - -\n", "header"),
    ("group", "a inverter 3e10 0 0 -\n", "header"),
])
def test_garbled_shared_column_fails(tmp_path, header, rows, message):
    path = tmp_path / "stages.txt"
    path.write_text(f"stage kind slew_v_per_s ramp_s current_a {header}\n" + rows)
    with pytest.raises(MeasureError, match=message):
        jitter.read_stages(path)


def test_input_referred_noise_file(tmp_path):
    path = tmp_path / "noise_pair.txt"
    write_table(path, {"frequency": FREQUENCY, "inoise_spectrum": np.full(FREQUENCY.size, 2e-9)})
    frequency, density = jitter.read_noise(path)
    assert density == pytest.approx(np.full(FREQUENCY.size, 2e-9))


def test_noise_file_with_both_densities_fails(tmp_path):
    path = tmp_path / "noise_pair.txt"
    write_table(path, {"frequency": FREQUENCY, "onoise_spectrum": np.full(FREQUENCY.size, 2e-9),
                       "inoise_spectrum": np.full(FREQUENCY.size, 2e-9)})
    with pytest.raises(MeasureError, match="exactly one"):
        jitter.read_noise(path)


# POST WITH A SHARED SOURCE

def _shared_case(folder, quiet_detector=3e-8):
    """Two inverter stages on one source and a plain one, all with flat noise."""
    (folder / "stages.txt").write_text("stage kind slew_v_per_s ramp_s current_a shared\n"
                                       "buffer inverter 3e10 0 0 -\n"
                                       "detector inverter 1e10 0 0 mirror\n"
                                       "complement inverter 2e10 0 0 mirror\n")
    flat = {"buffer": 5e-8, "detector": 5e-8, "detector_quiet": quiet_detector,
            "complement": 5e-8, "complement_quiet": 4e-8}
    for name, density in flat.items():
        write_table(folder / f"noise_{name}.txt",
                    {"frequency": FREQUENCY, "onoise_spectrum": np.full(FREQUENCY.size, density)})
    (folder / "run.sp").write_text("* shared source case\nr1 a 0 1k\n.end\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 1.5\n")


def test_post_adds_the_shared_part_linearly(tmp_path):
    _shared_case(tmp_path)
    result = run_post("jitter", tmp_path)
    assert result.returncode == 0, result.stderr

    band = np.sqrt(HIGH - LOW)
    buffer = 5e-8 * band / 3e10
    detector, detector_shared = 5e-8 * band / 1e10, 4e-8 * band / 1e10
    complement, complement_shared = 5e-8 * band / 2e10, 3e-8 * band / 2e10
    own = [buffer, 3e-8 * band / 1e10, 4e-8 * band / 2e10]
    expected = np.sqrt(np.sum(np.square(own)) + (detector_shared + complement_shared) ** 2)
    figures = result.figures
    assert figures["jitter_detector_ps"] == pytest.approx(detector * 1e12, rel=1e-3)
    assert figures["jitter_detector_mirror_ps"] == pytest.approx(detector_shared * 1e12, rel=1e-3)
    assert figures["jitter_complement_mirror_ps"] == pytest.approx(complement_shared * 1e12, rel=1e-3)
    assert figures["jitter_ps"] == pytest.approx(expected * 1e12, rel=1e-3)
    assert figures["jitter_ps"] > np.sqrt(buffer ** 2 + detector ** 2 + complement ** 2) * 1e12


def test_post_fails_without_the_quiet_run(tmp_path):
    _shared_case(tmp_path)
    (tmp_path / "noise_complement_quiet.txt").unlink()
    result = run_post("jitter", tmp_path)
    assert result.returncode != 0
    assert "jitter_ps" not in result.figures


def test_post_fails_when_quiet_exceeds_full(tmp_path):
    _shared_case(tmp_path, quiet_detector=6e-8)
    result = run_post("jitter", tmp_path)
    assert result.returncode != 0
    assert "exceeds" in result.stderr


# PAIR STAGE

def test_white_input_noise_over_a_pair_window():
    # Input noise S averaged over a window T is sqrt(S / (2 T)) rms, over the slew
    psd, window, slew = 1e-16, 20e-12, 2.5e10
    density = np.full(FREQUENCY.size, np.sqrt(psd))
    measured = jitter.pair_jitter(FREQUENCY, density, window, slew)
    assert measured == pytest.approx(np.sqrt(psd / (2 * window)) / slew, rel=0.02)


def test_pair_stage_needs_a_window(tmp_path):
    path = tmp_path / "stages.txt"
    path.write_text("stage kind slew_v_per_s ramp_s current_a\npair pair 2.5e10 0 0\n")
    with pytest.raises(MeasureError, match="nonzero ramp_s"):
        jitter.read_stages(path)
