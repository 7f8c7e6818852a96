# ------------------------------------------------------------------------------
# test_converter.py  whole-converter deck, logic log and reset probes
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import converter
from waspcal.linearity import MeasurementError

ENV = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice",
       "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
VDD = 1.8
CYCLES = 4


def deck(probes=()):
    return converter.deck(ENV, "waspcal test", converter.levels(), [], None, 0, [0] * 128, 2e-6,
                          "logic.vvp", probes)


def control_line(text, command):
    lines = [line for line in text.splitlines() if line.startswith(command + " ")]
    assert len(lines) == 1
    return lines[0].split()[1:]


def test_deck_saves_and_writes_the_probes():
    probes = converter.reset_probes()
    text = deck(probes)
    saved = control_line(text, "save")
    written = control_line(text, "wrdata")
    assert written[0] == "waves.txt"
    assert saved == written[1:]
    assert set(probes) <= set(saved)
    assert {"xdut.xs1.topp", "xdut.xs1.topn", "xdut.xs6.topp", "xdut.xs2.topn",
            "xdut.ph1", "xdut.ph1e", "xdut.ph2", "xdut.ph2e", "xdut.o3p", "i(vvdd)"} <= set(saved)
    assert len(saved) == len(set(saved)) == 12 + 12 + 4 + 1


def test_deck_without_probes_saves_only_the_outputs():
    saved = control_line(deck(), "save")
    assert saved == [f"xdut.{node}" for p, n, _ in converter.OTA_OUTPUTS for node in (p, n)] + ["i(vvdd)"]
    assert not any("top" in name or ".ph" in name for name in saved)


def test_logic_log_with_cal_conversions(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text("code 4700.0 512 7\ncalconv 12300.0 2 5 1048575 -517\n")
    log = converter.read_logic_log(path)
    assert len(log["codes"]) == 1
    assert log["calconvs"][0].meas == 5
    assert log["calconvs"][0].value == -517


@pytest.mark.parametrize("text", ["calconv 12300.0 2 5 1048575\n", "calconv 12300.0 3 5 7 0\n", "hello\n"])
def test_logic_log_with_a_bad_line_exits(tmp_path, text):
    path = tmp_path / "logic.log"
    path.write_text("code 4700.0 512 7\n" + text)
    with pytest.raises(SystemExit):
        converter.read_logic_log(path)


def test_missing_logic_log_exits(tmp_path):
    with pytest.raises(SystemExit):
        converter.read_logic_log(tmp_path / "logic.log")


# ------------------------------------------------------------------------------
# Reset differences on synthetic waves
# ------------------------------------------------------------------------------
# Phase edges within each period from the clock's start, in ns
FALLS = {"ph2e": 1, "ph2": 4, "ph1e": 200, "ph1": 204}
RISES = {"ph1": 8, "ph1e": 9, "ph2": 208, "ph2e": 209}


def phase(time, name):
    points = [(0.0, VDD if name.startswith("ph2") else 0.0)]
    for cycle in range(CYCLES + 1):
        base = converter.RAMP + cycle * converter.PERIOD
        events = sorted([(FALLS[name], 0.0), (RISES[name], VDD)])
        for instant, level in events:
            points += [(base + instant * 1e-9 - 0.1e-9, VDD - level), (base + instant * 1e-9 + 0.1e-9, level)]
    return np.interp(time, *zip(*points))


def pulses(time, values):
    """A difference of values[(name, cycle)] around each named edge, zero elsewhere."""
    difference = np.zeros_like(time)
    for (name, cycle), value in values.items():
        centre = converter.RAMP + cycle * converter.PERIOD + FALLS[name] * 1e-9
        difference[np.abs(time - centre) < 0.5e-9] = value
    return difference


def waves(worst_cycle=0, worst_sign=1.0):
    time = np.arange(0, converter.RAMP + CYCLES * converter.PERIOD + 0.05e-9, 0.05e-9)
    table = {"time": time}
    for name in FALLS:
        table[f"xdut.{name}"] = phase(time, name)
    for stage, ((topp, topn), (outp, outn, kind)) in enumerate(zip(converter.TOP_PLATES,
                                                                    converter.OTA_OUTPUTS), 1):
        sampling = "ph1" if kind == "odd" else "ph2"
        for (plus, minus), edge, size in (((topp, topn), sampling + "e", 1e-3), ((outp, outn), sampling, 2e-3)):
            # its own edge carries stage x size, larger in one cycle, and every other edge 0.1 V
            values = {(name, cycle): 0.1 for name in FALLS for cycle in range(CYCLES)}
            values.update({(edge, cycle): stage * size for cycle in range(CYCLES)})
            values[(edge, worst_cycle)] = worst_sign * 3 * stage * size
            difference = pulses(time, values)
            table[f"xdut.{plus}"] = 0.9 + difference / 2
            table[f"xdut.{minus}"] = 0.9 - difference / 2
    table["i(vvdd)"] = np.zeros_like(time)
    return table


@pytest.mark.parametrize("worst_cycle, worst_sign", [(0, 1.0), (CYCLES - 1, -1.0), (2, 1.0)])
def test_each_stage_is_read_at_its_own_edges_in_every_cycle(worst_cycle, worst_sign):
    top, out = converter.reset_differences(waves(worst_cycle, worst_sign), VDD, CYCLES)
    assert top == pytest.approx([3e-3 * stage for stage in range(1, 7)], abs=1e-12)
    assert out == pytest.approx([6e-3 * stage for stage in range(1, 7)], abs=1e-12)


def test_missing_phase_edge_fails():
    table = waves()
    time = table["time"]
    cycle = converter.RAMP + 2 * converter.PERIOD
    window = (time > cycle + 100e-9) & (time < cycle + 300e-9)
    table["xdut.ph1e"] = np.where(window, VDD, table["xdut.ph1e"])
    with pytest.raises(MeasurementError):
        converter.reset_differences(table, VDD, CYCLES)


def test_missing_probe_fails():
    table = waves()
    del table["xdut.xs4.topn"]
    with pytest.raises(MeasurementError):
        converter.reset_differences(table, VDD, CYCLES)
