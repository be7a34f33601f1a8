import re
from pathlib import Path

import pytest

from turnip.measure.errors import MeasureError
from turnip.power_split import split

ROOT = Path(__file__).resolve().parent.parent

CHANNEL = """* CHANNEL
.subckt chan a b vdd vss
xbuf a mid vdd vss buffer
cw mid vss 10f
xload mid
+ vdd vss load ; comment
.ends chan
"""


def test_each_instance_gets_its_own_supply():
    text, supplies = split(CHANNEL, name="chan", new_name="chan_split")
    assert supplies == ["vdd_buf", "vdd_load"]
    assert ".subckt chan_split a b vdd vss vdd_buf vdd_load" in text
    assert "xbuf a mid vdd_buf vss buffer" in text
    assert "xload mid vdd_load vss load" in text
    assert "cw mid vss 10f" in text


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        split(CHANNEL, name="other")


def test_instance_without_supply_fails():
    with pytest.raises(MeasureError):
        split(CHANNEL.replace("xbuf a mid vdd vss", "xbuf a mid vss vss"), name="chan")


def test_power_deck_powers_every_block_of_the_channel():
    _, supplies = split((ROOT / "circuits" / "turnip_channel.sp").read_text())
    deck = (ROOT / "benches" / "power.sp").read_text()
    sources = re.findall(r"^v\w+ (vdd_\w+) 0 \{vdd\}", deck, re.MULTILINE)
    assert sorted(sources) == sorted(supplies)
    instance = deck.split("\nxchannel ")[1].split("turnip_channel_split")[0]
    nodes = [field for field in instance.split() if field != "+"]
    assert nodes[-len(supplies):] == supplies
