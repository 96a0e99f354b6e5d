"""The model's steps and top-plate capacitance from a run of sar10_core at one corner and sample."""
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sar10 import model

ROOT = Path(__file__).resolve().parents[1]

# Sequence of the steps run. The plates float from the start at VCM. A first pass
# moves C8 with UP and then each smaller capacitor with DN, a second pass the other
# way round, each window one move, so the top plates close in on VCM as they do in
# a conversion. All plates go back to VCM between the passes.
SETTLE_NS = 30
EDGE_NS = 1
LONG_WINDOW_NS = 60
SHORT_WINDOW_NS = 40
LONG_WINDOW_BITS = (8, 7, 6)
READ_BEFORE_NS = 1
PASSES = (("first", "up", "dn"), ("second", "dn", "up"))

# Charge put onto each top plate by a bench current pulse, for the plate's
# whole capacitance: 20 fC moves about 4 mV on 5 pF
INJECTION_A = 1e-6
INJECTION_NS = 20
INJECTION_WINDOW_NS = 60


class ParameterError(Exception):
    pass


@dataclass
class CoreSteps:
    up_p: np.ndarray
    dn_p: np.ndarray
    up_n: np.ndarray
    dn_n: np.ndarray
    top_capacitance_p: float
    top_capacitance_n: float

    @property
    def top_capacitance(self):
        return 0.5 * (self.top_capacitance_p + self.top_capacitance_n)


def window_ns(bit):
    return LONG_WINDOW_NS if bit in LONG_WINDOW_BITS else SHORT_WINDOW_NS


def schedule():
    """Moves of the steps run and the time each window starts.

    Returns a list of (name, start, end, moves) windows, where moves lists the
    (pin, bit) pulses that begin with the window and last until the pass ends,
    and the injection's start.
    """
    windows = [("base", 0, SETTLE_NS, [])]
    start = SETTLE_NS
    for name, first, rest in PASSES:
        for bit in range(model.CAPACITORS - 1, -1, -1):
            pin = first if bit == model.CAPACITORS - 1 else rest
            windows.append((f"{name}_{bit}", start, start + window_ns(bit), [(pin, bit)]))
            start += window_ns(bit)
        windows.append((f"{name}_release", start, start + LONG_WINDOW_NS, []))
        start += LONG_WINDOW_NS
    return windows, start


def pulses():
    """Each UP and DN pin's high interval in ns: from its move to its pass's release."""
    windows, _ = schedule()
    release = {name.split("_")[0]: begin for name, begin, _, _ in windows if name.endswith("_release")}
    return {(pin, bit): (begin, release[name.split("_")[0]])
            for name, begin, _, moves in windows for pin, bit in moves}


def steps_deck(header, netlist):
    """The steps run's deck, with its reads in meas lines."""
    windows, injection = schedule()
    stop = injection + INJECTION_WINDOW_NS
    lines = [
        "* SAR10 core: top-plate step of each capacitor, plates floating",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/sar10_core.spice",
        "vdd vdd 0 {vdd}",
        "vrefp_source vrefp_supply 0 {vrefp}",
        "rrefp vrefp_supply vrefp 10",
        "vcm_source vcm_supply 0 {vcm}",
        "rvcm vcm_supply vcm 10",
        "vinp vinp_source 0 {vcm}",
        "rinp vinp_source vinp 50",
        "vinn vinn_source 0 {vcm}",
        "rinn vinn_source vinn 50",
        "* in hold for the whole run, the plates set to VCM at the start",
        "vsample sample 0 0",
        ".ic v(xcore.topp)={vcm} v(xcore.topn)={vcm}",
    ]
    # UP and DN come from PWL sources with 1 ns edges, as the logic's bridges
    # drive them in the converter benches. Each step is read settled, so the
    # drive's impedance does not enter the figure.
    intervals = pulses()
    for pin in ("up", "dn"):
        for bit in range(model.CAPACITORS - 1, -1, -1):
            begin, end = intervals[pin, bit]
            points = [(0, 0), (begin, 0), (begin + EDGE_NS, 1), (end, 1), (end + EDGE_NS, 0)]
            wave = " ".join(f"{time}n {'{vdd}' if level else 0}" for time, level in points)
            lines.append(f"v{pin}{bit} {pin}{bit} 0 pwl({wave})")
    ups = " ".join(f"up{bit}" for bit in range(model.CAPACITORS - 1, -1, -1))
    downs = " ".join(f"dn{bit}" for bit in range(model.CAPACITORS - 1, -1, -1))
    injection_wave = (f"pwl(0 0 {injection}n 0 {injection + EDGE_NS}n {INJECTION_A:g} "
                      f"{injection + INJECTION_NS}n {INJECTION_A:g} {injection + INJECTION_NS + EDGE_NS}n 0)")
    lines += [
        "* comparator in reset, trim word 0",
        f"xcore vinp vinn vrefp vcm vdd 0 sample 0 {ups} {downs} 0 0 0 0 0 0 0 0 outp outn sar10_core",
        "* charge pulse onto both top plates at the end",
        f"iinject_p 0 xcore.topp {injection_wave}",
        f"iinject_n 0 xcore.topn {injection_wave}",
        ".options klu bypass=1 reltol=1e-4",
        ".save v(xcore.topp) v(xcore.topn)",
        ".control",
        "set num_threads=1",
        f"tran 0.2n {stop}n 0 5n",
    ]

    # each window read just before it ends
    reads = [(name, end) for name, _, end, _ in windows] + [("injected", stop)]
    for name, end in reads:
        for side in ("p", "n"):
            lines.append(f"meas tran {side}_{name} find v(xcore.top{side}) at={end - READ_BEFORE_NS}n")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_measures(text):
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def steps_from_measures(found):
    """Steps of each capacitor and each plate's capacitance from the run's reads."""
    windows, _ = schedule()
    names = [f"{side}_{name}" for name, _, _, _ in windows for side in ("p", "n")]
    names += ["p_injected", "n_injected"]
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ParameterError(f"the steps run gave no {', '.join(missing[:4])}"
                             f"{' and more' if len(missing) > 4 else ''}")

    # each move against the read just before it, so a slow drift of the plates drops out
    steps = {f"{pin}_{side}": np.full(model.CAPACITORS, np.nan) for pin in ("up", "dn") for side in ("p", "n")}
    for side in ("p", "n"):
        for (name, _, _, moves), (before, _, _, _) in zip(windows[1:], windows[:-1]):
            for pin, bit in moves:
                steps[f"{pin}_{side}"][bit] = found[f"{side}_{name}"] - found[f"{side}_{before}"]
    charge = INJECTION_A * INJECTION_NS * 1e-9
    capacitances = {}
    for side in ("p", "n"):
        moved = found[f"{side}_injected"] - found[f"{side}_second_release"]
        if not moved > 0:
            raise ParameterError(f"the charge pulse moved top plate {side.upper()} by {moved!r} V")
        capacitances[side] = charge / moved
    return CoreSteps(steps["up_p"], steps["dn_p"], steps["up_n"], steps["dn_n"],
                     capacitances["p"], capacitances["n"])


def core_steps(header, netlist, folder, name="core_steps"):
    """Run the steps deck in ngspice and return the steps and capacitances."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(steps_deck(header, netlist))
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0 or re.search(r"\berror\b", text, re.IGNORECASE):
        raise ParameterError(f"{name}: ngspice failed (exit {result.returncode}); see {log}")
    return steps_from_measures(read_measures(text))
