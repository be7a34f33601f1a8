import pytest

from turnip.extract import merge_parallel
from turnip.measure import MeasureError

HEADER = ".subckt cell a b vdd vss\n"
FINGER = "X{n} {d} vbp {s} vdd sg13_lv_pmos ad={ad} pd=1.98u as={as_} ps=1.98u w=1.6u l=3u\n"


def finger(n, d="mid", s="vdd", ad="0.304p", as_="0.304p"):
    return FINGER.format(n=n, d=d, s=s, ad=ad, as_=as_)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_fold_into_one_with_their_count():
    text = HEADER + finger(0) + finger(1) + finger(2) + "Cw0 mid vss 1.5e-16\n.ends cell\n"
    merged, before, after = merge_parallel(text)
    assert (before, after) == (3, 1)
    [device] = devices(merged)
    assert device[:6] == ["X0", "mid", "vbp", "vdd", "vdd", "sg13_lv_pmos"]
    assert "m=3" in device
    assert "Cw0 mid vss 1.5e-16" in merged
    assert merged.rstrip().endswith(".ends cell")


def test_a_finger_drawn_the_other_way_round_still_folds():
    text = HEADER + finger(0, ad="0.2p", as_="0.3p") + finger(1, d="vdd", s="mid", ad="0.3p", as_="0.2p")
    merged, before, after = merge_parallel(text)
    assert (before, after) == (2, 1)
    assert "m=2" in devices(merged)[0]


def test_an_edge_finger_with_other_diffusion_stays_apart():
    text = HEADER + finger(0) + finger(1) + finger(2, as_="1.02p")
    merged, before, after = merge_parallel(text)
    assert (before, after) == (3, 2)
    counts = sorted(next((f for f in d if f.startswith("m=")), "m=1") for d in devices(merged))
    assert counts == ["m=1", "m=2"]


def test_existing_multipliers_add_up():
    text = HEADER + finger(0).replace("\n", " m=2\n") + finger(1)
    merged, _, after = merge_parallel(text)
    assert after == 1
    assert "m=3" in devices(merged)[0]


def test_a_dummy_on_one_net_is_dropped_and_a_gated_one_kept():
    text = HEADER + finger(0) + "X5 vdd vdd vdd vdd sg13_lv_pmos w=1.6u l=3u\n" + finger(6, d="vdd", s="vdd")
    merged, before, after = merge_parallel(text)
    assert (before, after) == (3, 2)
    assert "X5 " not in merged


def test_other_elements_pass_through_unchanged():
    text = HEADER + finger(0) + "X9 top vss cap_cmim l=4.8u w=4.8u\nCw3 a b 2e-17\n"
    merged, _, _ = merge_parallel(text)
    assert "X9 top vss cap_cmim l=4.8u w=4.8u" in merged
    assert "Cw3 a b 2e-17" in merged


@pytest.mark.parametrize("line, message", [
    ("X0 mid vbp vdd vdd sg13_lv_pmos w=1.6u ad\n", "unreadable"),
    ("X0 mid vbp vdd vdd sg13_lv_pmos w=1.6u\n", "no l"),
    ("X0 mid vbp vdd vdd sg13_lv_pmos w=1.6u l=3u m=two\n", "not a number"),
])
def test_garbled_instances_fail(line, message):
    with pytest.raises(MeasureError, match=message):
        merge_parallel(HEADER + line)


def test_a_netlist_without_transistors_fails():
    with pytest.raises(MeasureError, match="no MOS"):
        merge_parallel(HEADER + "Cw0 a b 1e-15\n.ends cell\n")
