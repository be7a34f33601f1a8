import pytest

from turnip.measure import MeasureError
from turnip.measure.netlist import count_devices, cpu_seconds, flatten


# DEVICE COUNT

def test_count_through_includes_and_subcircuits(cases):
    # 2 slices of 8 devices (bias 2, m=4 NMOS once, PMOS, inverter 2, rppd, cap_cmim)
    # and one kit inverter of 2
    folder = cases / "netlist"
    assert count_devices(folder / "run.sp", root=folder) == 18


def test_control_block_and_cards_after_end_are_skipped(cases):
    folder = cases / "netlist"
    cards = flatten(folder / "run.sp", root=folder)
    assert not any(card.startswith(("xfake", "xafter", "run", ".lib")) for card in cards)
    assert "xslice2 a t2 vdd 0  slice" in cards


def test_title_line_is_not_a_card(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("xtitle a b c d sg13_lv_nmos\nxm a b c d sg13_lv_nmos w=1u l=0.13u\n.end\n")
    assert count_devices(deck) == 1


@pytest.mark.parametrize("body, message", [
    ("x1 a b undefined_cell\n", "not defined"),
    (".subckt loop a\nx1 a loop\n.ends\nx1 a loop\n", "itself"),
    (".subckt open a\nx1 a b c d sg13_lv_nmos\n", "no .ends"),
    (".include missing.sp\n", "not found"),
])
def test_bad_deck_fails(tmp_path, body, message):
    deck = tmp_path / "run.sp"
    deck.write_text("* title\n" + body + ".end\n")
    with pytest.raises(MeasureError, match=message):
        count_devices(deck, root=tmp_path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        count_devices(tmp_path / "run.sp")


# CPU TIME

def test_cpu_seconds_takes_the_last_line(cases):
    assert cpu_seconds(cases / "cell" / "run.log") == 95.75


@pytest.mark.parametrize("text", [
    "ngspice-45 done\n",
    "Total analysis time (seconds) = failed\n",
    "",
])
def test_cpu_seconds_without_a_time_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        cpu_seconds(log)


def test_cpu_seconds_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        cpu_seconds(tmp_path / "run.log")
