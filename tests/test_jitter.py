import numpy as np
import pytest
from scipy.special import sici

from conftest import write_table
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
