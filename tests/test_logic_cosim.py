"""sar10_logic through d_cosim in plain ngspice, XSPICE parts only."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SUBCIRCUIT = ROOT / "benches" / "sar10_logic.spice"
LIBRARY = ROOT / "build" / "rtl" / "sar10_cosim.so"

VDD = 1.8
PERIOD = 125e-9
FIRST_EDGE = 20e-9
EDGE = 1e-9
HIGH_SAMPLE = 30e-9
LOW_SAMPLE = 95e-9
CMP_CHANGE = 80e-9
MAX_DELAY = 5e-9

# Reset is released between edges 2 and 3, so edges 3 to 8 track and the
# first conversion starts at edge 9. Conversion 3 is aborted by EN low at
# edge 61, EN returns before edge 64, and RST_N falls 100 ns after edge 89,
# while COMP_CLK is high.
RESET_RELEASE_EDGE = 2
FIRST_START = 9
ABORT_EDGE = 61
RESUME_EDGE = 64
RESET_EDGE = 89
RESET_DELAY = 100e-9
LAST_EDGE = 92

# Conversions: start edge, CMP_P decisions, CMP_N decisions
CONVERSIONS = [
    (9, [1] * 10, [0] * 10),
    (25, [0] * 10, [1] * 10),
    # 0b1010011010, with unresolved comparisons (both outputs equal) in
    # decisions 2 and 4, which must be taken as CMP_P.
    (41, [1, 0, 1, 0, 0, 1, 1, 0, 1, 0], [0, 1, 1, 1, 0, 0, 0, 1, 0, 1]),
    (57, [1, 1, 0, 0, 1, 0, 1, 0, 1, 0], [0, 0, 1, 1, 0, 1, 0, 1, 0, 1]),
    (70, [0, 1, 0, 1, 1, 0, 0, 1, 0, 1], [1, 0, 1, 0, 0, 1, 1, 0, 1, 0]),
    (86, [0, 0, 1, 1, 0, 0, 1, 1, 0, 0], [1, 1, 0, 0, 1, 1, 0, 0, 1, 1]),
]
EXPECTED_CODES = {9: 1023, 25: 0, 41: 0b1010011010, 70: 0b0101100101}

UP_NODES = [f"up{i}" for i in range(8, -1, -1)]
DN_NODES = [f"dn{i}" for i in range(8, -1, -1)]
DOUT_NODES = [f"dout{i}" for i in range(9, -1, -1)]
SAVED = ["clk", "sample", "comp_clk", "done"] + UP_NODES + DN_NODES + DOUT_NODES


def edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def pwl(points):
    """PWL text from (time, level) steps with 1 ns edges."""
    text = ["0", str(points[0][1] * VDD)]
    level = points[0][1]
    for time, value in points[1:]:
        if value != level:
            text += [f"{time:.4e}", str(level * VDD), f"{time + EDGE:.4e}", str(value * VDD)]
            level = value
    return " ".join(text)


def comparator_waves():
    positive = [(0.0, 0)]
    negative = [(0.0, 1)]
    for start, cmp_p, cmp_n in CONVERSIONS:
        for index in range(10):
            time = edge_time(start + index) + CMP_CHANGE
            positive.append((time, cmp_p[index]))
            negative.append((time, cmp_n[index]))
        time = edge_time(start + 10) + CMP_CHANGE
        positive.append((time, 0))
        negative.append((time, 1))
    return pwl(positive), pwl(negative)


def expected_states():
    """Outputs after each rising edge, and whether COMP_CLK pulses in its low half."""
    idle = dict(sample=0, up=[0] * 9, dn=[0] * 9, dout=0, done=0, comp=0)
    states = []
    state = dict(idle)
    dout = 0
    starts = {start: (cmp_p, cmp_n) for start, cmp_p, cmp_n in CONVERSIONS}
    active = None
    for edge in range(LAST_EDGE + 1):
        if edge <= RESET_RELEASE_EDGE or ABORT_EDGE <= edge < RESUME_EDGE:
            state = dict(idle)
            dout = 0
            active = None
        elif edge in starts:
            active = (edge, starts[edge][0])
            state = dict(sample=0, up=[0] * 9, dn=[0] * 9, dout=dout, done=0, comp=1)
        elif active is not None:
            start, decisions = active
            cycle = edge - start
            up = list(state["up"])
            dn = list(state["dn"])
            if cycle <= 9:
                bit = decisions[cycle - 1]
                (dn if bit else up)[cycle - 1] = 1
                state = dict(sample=0, up=up, dn=dn, dout=dout, done=0, comp=1)
            else:
                code = int("".join(str(b) for b in decisions), 2)
                dout = code
                state = dict(sample=1, up=[0] * 9, dn=[0] * 9, dout=dout, done=1, comp=0)
                active = None
        else:
            state = dict(sample=1, up=[0] * 9, dn=[0] * 9, dout=dout, done=0, comp=0)
        states.append(state)
    return states


def write_deck(tmp_path):
    text = SUBCIRCUIT.read_text()
    reference = "$ROOT/build/rtl/sar10_cosim.so"
    assert text.count(reference) == 1, "the model card does not name the library"
    subcircuit = tmp_path / "sar10_logic.spice"
    subcircuit.write_text(text.replace(reference, str(LIBRARY)))

    cmp_p, cmp_n = comparator_waves()
    release = edge_time(RESET_RELEASE_EDGE) + 90e-9
    en_fall = edge_time(ABORT_EDGE - 1) + 90e-9
    en_rise = edge_time(RESUME_EDGE - 1) + 90e-9
    reset = edge_time(RESET_EDGE) + RESET_DELAY
    stop = edge_time(LAST_EDGE) + PERIOD
    pins = (
        "clk rst_n en cmp_p cmp_n sample comp_clk "
        + " ".join(UP_NODES + DN_NODES + DOUT_NODES)
        + " done vddd"
    )
    deck = f"""sar10_logic co-simulation test
.param vdd={VDD}
.include {subcircuit}
vddd vddd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
vrst rst_n 0 pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {{vdd}} {reset:.4e} {{vdd}} {reset + EDGE:.4e} 0)
ven en 0 pwl(0 {{vdd}} {en_fall:.4e} {{vdd}} {en_fall + EDGE:.4e} 0 {en_rise:.4e} 0 {en_rise + EDGE:.4e} {{vdd}})
vcmpp cmp_p 0 pwl({cmp_p})
vcmpn cmp_n 0 pwl({cmp_n})
xlogic {pins} sar10_logic
.control
set wr_singlescale
set wr_vecnames
tran 0.1n {stop:.4e} 0 0.5n
wrdata {tmp_path / 'waves.txt'} {' '.join(SAVED)}
.endc
.end
"""
    path = tmp_path / "logic.cir"
    path.write_text(deck)
    return path


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing: run make cosim first")
    tmp_path = tmp_path_factory.mktemp("logic_cosim")
    deck = write_deck(tmp_path)
    run = subprocess.run(
        ["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path
    )
    log = run.stdout + run.stderr
    (tmp_path / "ngspice.log").write_text(log)
    assert run.returncode == 0, log[-3000:]

    # ngspice carries on when d_cosim cannot load its library, with every
    # output stuck low, so the log is searched as well.
    for marker in ("failed to load", "Cannot open", "rror"):
        assert marker not in log, log[-3000:]

    table = np.loadtxt(tmp_path / "waves.txt", skiprows=1)
    names = (tmp_path / "waves.txt").read_text().split("\n", 1)[0].split()
    assert len(names) == len(SAVED) + 1
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def level(waves, node, time):
    value = np.interp(time, waves["time"], waves[node])
    assert value < 0.1 * VDD or value > 0.9 * VDD, f"{node} at {time:.4g} s is {value:.3f} V"
    return int(value > VDD / 2)


def bus(waves, nodes, time):
    return [level(waves, node, time) for node in nodes]


def crossings(waves, node, rising):
    above = waves[node] > VDD / 2
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = [i for i in index if above[i + 1] == rising]
    times = []
    for i in index:
        t0, t1 = waves["time"][i], waves["time"][i + 1]
        v0, v1 = waves[node][i], waves[node][i + 1]
        times.append(t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0))
    return np.array(times)


def test_reset_values(waves):
    for time in (5e-9, edge_time(1) + HIGH_SAMPLE, edge_time(RESET_RELEASE_EDGE) + LOW_SAMPLE):
        for node in SAVED[1:]:
            assert level(waves, node, time) == 0, f"{node} at {time:.4g} s"


def test_every_cycle(waves):
    for edge, state in enumerate(expected_states()):
        time = edge_time(edge) + HIGH_SAMPLE
        if edge == RESET_EDGE + 1:
            break
        assert level(waves, "sample", time) == state["sample"], f"SAMPLE after edge {edge}"
        assert level(waves, "done", time) == state["done"], f"DONE after edge {edge}"
        assert bus(waves, UP_NODES, time) == state["up"], f"UP after edge {edge}"
        assert bus(waves, DN_NODES, time) == state["dn"], f"DN after edge {edge}"
        dout = int("".join(map(str, bus(waves, DOUT_NODES, time))), 2)
        assert dout == state["dout"], f"DOUT after edge {edge}"
        assert level(waves, "comp_clk", time) == 0, f"COMP_CLK in the high half of edge {edge}"
        comp = level(waves, "comp_clk", edge_time(edge) + LOW_SAMPLE)
        assert comp == state["comp"], f"COMP_CLK in the low half of edge {edge}"


def test_codes_and_track(waves):
    done = crossings(waves, "done", rising=True)
    expected = [edge_time(start + 10) for start in EXPECTED_CODES]
    assert len(done) == len(expected)
    for rise, time, code in zip(done, expected, EXPECTED_CODES.values()):
        assert 0 < rise - time < MAX_DELAY
        dout = int("".join(map(str, bus(waves, DOUT_NODES, time + HIGH_SAMPLE))), 2)
        assert dout == code

    # six track cycles ahead of every conversion, from reset and from EN
    falls = crossings(waves, "sample", rising=False)
    rises = crossings(waves, "sample", rising=True)
    starts = [start for start, _, _ in CONVERSIONS]
    assert len(falls) == len(starts)
    for start in starts:
        fall = [t for t in falls if 0 < t - edge_time(start) < MAX_DELAY]
        assert len(fall) == 1, f"SAMPLE fall at edge {start}"
        rise = [t for t in rises if 0 < edge_time(start) - t < 6 * PERIOD + MAX_DELAY]
        assert len(rise) == 1 and rise[0] - edge_time(start - 6) < MAX_DELAY
    for start in EXPECTED_CODES:
        assert any(0 < t - edge_time(start + 10) < MAX_DELAY for t in rises)


def test_comparator_clock(waves):
    states = expected_states()
    pulses = [edge for edge in range(RESET_EDGE + 1) if states[edge]["comp"]]
    rises = crossings(waves, "comp_clk", rising=True)
    falls = crossings(waves, "comp_clk", rising=False)
    assert len(rises) == len(pulses) and len(falls) == len(pulses)
    for edge, rise, fall in zip(pulses, rises, falls):
        clock_fall = edge_time(edge) + PERIOD / 2
        assert 0 < rise - clock_fall < MAX_DELAY, f"COMP_CLK rise in cycle at edge {edge}"
        if edge == RESET_EDGE:
            assert 0 < fall - (edge_time(edge) + RESET_DELAY) < MAX_DELAY
        else:
            assert 0 < fall - edge_time(edge + 1) < MAX_DELAY, f"COMP_CLK fall after edge {edge}"


def test_asynchronous_reset(waves):
    time = edge_time(RESET_EDGE) + RESET_DELAY + 10e-9
    for node in SAVED[1:]:
        assert level(waves, node, time) == 0, node
    for edge in range(RESET_EDGE + 1, LAST_EDGE + 1):
        for node in SAVED[1:]:
            assert level(waves, node, edge_time(edge) + HIGH_SAMPLE) == 0, node
            assert level(waves, node, edge_time(edge) + LOW_SAMPLE) == 0, node
