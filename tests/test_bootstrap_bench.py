# ------------------------------------------------------------------------------
# test_bootstrap_bench.py  stress lists of the bootstrap bench against the cell
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "analog" / "bootstrap.sp"
DECK = ROOT / "benches" / "bootstrap_track.sp"


def cell_devices(text):
    lines = text.splitlines()
    header = next(line.split() for line in lines if line.lower().startswith(".subckt"))
    ports = {name.lower() for name in header[2:]}
    devices = {}
    for line in lines:
        fields = line.split()
        if fields and re.fullmatch(r"XM\d+", fields[0], re.IGNORECASE) and "fet" in line:
            terminals = [name.lower() if name.lower() in ports else "." + name.lower() for name in fields[1:4]]
            devices[fields[0].lower()] = tuple(terminals)
    return devices


def deck_lists(text):
    joined = re.sub(r"\n\+", " ", text)
    lists = {}
    for name in ("devices", "drains", "gates", "sources"):
        match = re.search(rf"^set {name} = \(([^)]*)\)", joined, re.MULTILINE)
        if match is None:
            raise ValueError(f"no list {name} in the deck")
        lists[name] = match.group(1).split()
    lengths = {len(items) for items in lists.values()}
    if len(lengths) != 1:
        raise ValueError("the deck's lists differ in length")
    return {device: (drain, gate, source) for device, drain, gate, source
            in zip(lists["devices"], lists["drains"], lists["gates"], lists["sources"])}


def test_every_device_is_listed_with_its_terminals():
    assert deck_lists(DECK.read_text()) == cell_devices(CELL.read_text())


def test_a_moved_terminal_is_seen():
    cell = cell_devices(CELL.read_text())
    moved = CELL.read_text().replace("XM10  CAS    DISCH  BOT", "XM10  CAS    DISCH  VSS")
    assert cell_devices(moved) != cell


def test_a_device_missing_from_the_deck_is_seen():
    deck = DECK.read_text().replace(" xm31 )", " )", 1)
    with pytest.raises(ValueError):
        deck_lists(deck)


def test_a_deck_without_lists_fails():
    with pytest.raises(ValueError):
        deck_lists("title\n.end\n")
