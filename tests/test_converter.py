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


# ------------------------------------------------------------------------------
# Edge control
# ------------------------------------------------------------------------------
EDGES = {"ph1b": 205.3e-9, "ck2": 3.94e-9, "ck4": 3.91e-9, "ck3": 203.99e-9, "ck7": 204.03e-9}
FINE = {"ph1b": 205.4e-9, "ck2": 4.14e-9, "ck4": 4.12e-9, "ck3": 204.10e-9, "ck7": 204.14e-9}
SPREAD = {node: (EDGES[node], FINE[node]) for node in EDGES}


def test_windows_merge_overlapping_edges_in_either_order():
    spans = converter.windows(SPREAD)
    backwards = converter.windows(dict(reversed(list(SPREAD.items()))))
    assert spans == backwards
    early, late = converter.EARLY, converter.LATE
    assert spans[0] == pytest.approx((3.91e-9 - early, 4.14e-9 + late))
    # the flash and cell clocks' window and the stage-1 latch's, apart or merged
    if 204.14e-9 + late + converter.GRID < 205.3e-9 - early:
        want = [(203.99e-9 - early, 204.14e-9 + late), (205.3e-9 - early, 205.4e-9 + late)]
    else:
        want = [(203.99e-9 - early, 205.4e-9 + late)]
    assert len(spans) == 1 + len(want)
    for span, bounds in zip(spans[1:], want):
        assert span == pytest.approx(bounds)


def test_windows_closer_than_a_grid_step_become_one():
    late = 10e-9 + converter.EARLY + converter.LATE + 0.5 * converter.GRID
    assert len(converter.windows({"a": (10e-9, 10e-9), "b": (late, late)})) == 1
    assert len(converter.windows({"a": (10e-9, 10e-9), "b": (late + 2 * converter.GRID,) * 2})) == 2


def test_breakpoints_lie_on_each_window_grid_in_every_cycle():
    spans = [(3e-9, 3.6e-9), (203e-9, 203.6e-9)]
    stop = converter.RAMP + 3 * converter.PERIOD
    times = converter.breakpoints(spans, stop)
    assert len(times) == 3 * 2 * 7
    assert times == sorted(times)
    assert times[0] == pytest.approx(converter.RAMP + 3e-9)
    assert times[6] - times[5] == pytest.approx(converter.GRID)
    assert times[-1] == pytest.approx(converter.RAMP + 2 * converter.PERIOD + 203.6e-9)
    assert all(time < stop for time in times)


def test_breakpoint_source_alternates_its_value():
    text = converter.breakpoint_source([1e-9, 2e-9, 3e-9])
    assert "VEDGE edge 0 PWL(1.00000e-09 0 2.00000e-09 0.001 3.00000e-09 0)" in text
    assert converter.breakpoint_source([]) == ""


def latch_waves(shift=0.0, drop=None, base=EDGES):
    time = np.arange(0, converter.RAMP + CYCLES * converter.PERIOD, 0.02e-9)
    table = {"time": time}
    for node, clock in converter.LATCH_CLOCKS.items():
        points = [(0.0, 0.0)]
        for cycle in range(CYCLES):
            if (node, cycle) == drop:
                continue
            rise = converter.RAMP + cycle * converter.PERIOD + base[clock] + shift
            points += [(rise - 0.05e-9, 0.0), (rise + 0.05e-9, VDD), (rise + 100e-9, VDD), (rise + 100.1e-9, 0.0)]
        points.append((time[-1] + 1e-9, 0.0))
        table[f"xdut.{node}"] = np.interp(time, *zip(*points))
    return table


def test_edges_inside_their_windows_pass():
    spans = converter.windows(SPREAD)
    stop = converter.RAMP + CYCLES * converter.PERIOD
    converter.check_edges(latch_waves(-0.9e-9), spans, VDD, converter.RAMP, stop)
    converter.check_edges(latch_waves(0.12e-9, base=FINE), spans, VDD, converter.RAMP, stop)


# within the margin of either end, and past it
@pytest.mark.parametrize("shift, base", [(0.05e-9 - converter.EARLY, EDGES), (0.2e-9, FINE),
                                         (-0.05e-9 - converter.EARLY, EDGES), (0.3e-9, FINE)])
def test_an_edge_near_or_past_a_window_end_fails(shift, base):
    spans = converter.windows(SPREAD)
    with pytest.raises(MeasurementError):
        converter.check_edges(latch_waves(shift, base=base), spans, VDD, converter.RAMP,
                              converter.RAMP + CYCLES * converter.PERIOD)


def test_missing_latch_edges_or_clock_fail():
    spans = converter.windows(SPREAD)
    stop = converter.RAMP + CYCLES * converter.PERIOD
    table = latch_waves(drop=("xs2.ckl", 1))
    table = {**table, "xdut.xs2.ckl": np.where(table["time"] > converter.RAMP + converter.PERIOD, 0.0,
                                               table["xdut.xs2.ckl"])}
    with pytest.raises(MeasurementError):
        converter.check_edges(table, spans, VDD, converter.RAMP, stop)
    table = latch_waves()
    del table["xdut.xs7.clk"]
    with pytest.raises(MeasurementError):
        converter.check_edges(table, spans, VDD, converter.RAMP, stop)


def test_unknown_solver_fails(monkeypatch):
    monkeypatch.setenv("WASPCAL_SOLVER", "nokit")
    with pytest.raises(MeasurementError):
        converter.solver()
    monkeypatch.setenv("WASPCAL_SOLVER", "reference")
    assert converter.edge_control(ENV, 1e-6) == ("reference", [], [])


def fake_clock_runs(tmp_path, drop=None):
    def fake_run(env, text, name):
        assert "XCLK clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkd vdd 0 clkgen" in text
        edges = FINE if name == "edges_fine" else EDGES
        lines = [f"edge_{node} = {edges[node]:.5e}" for node in edges if (name, node) != drop]
        (tmp_path / f"{name}.log").write_text("\n".join(lines) + "\n")
        return tmp_path
    return fake_run


@pytest.mark.parametrize("drop", [("edges", "ck7"), ("edges_fine", "ph1b")])
def test_latch_edges_need_every_edge_of_both_runs(monkeypatch, tmp_path, drop):
    monkeypatch.setattr(converter, "run", fake_clock_runs(tmp_path, drop))
    with pytest.raises(SystemExit):
        converter.latch_edges({**ENV, "SIGNOFF_DIR": str(tmp_path)})


def test_latch_edges_span_both_clock_runs(monkeypatch, tmp_path):
    monkeypatch.setattr(converter, "run", fake_clock_runs(tmp_path))
    edges = converter.latch_edges({**ENV, "SIGNOFF_DIR": str(tmp_path)})
    assert set(edges) == set(EDGES)
    for node in EDGES:
        assert edges[node] == pytest.approx(SPREAD[node])
