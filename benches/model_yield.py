"""Command bench model_yield: the model's Monte Carlo DNL yield against the closed form."""
import os
import re
import subprocess
import sys
from pathlib import Path

# one thread a run, set before numpy loads its BLAS
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sar10 import model  # noqa: E402
from sar10.waveform import unset_variable  # noqa: E402

# Closed-form yields of the sweep, dies a point, and dies at the drawn unit
SWEEP_YIELDS = (0.5, 0.7, 0.9, 0.99, 0.999)
SWEEP_DIES = 10000
DRAWN_DIES = 1000
SEED = 20261221

# The kit's own expression for a unit's relative sigma, evaluated by ngspice
SIGMA_DECK = """* SAR10 unit capacitor's mismatch sigma from the kit's parameters
.include {header}
.param unit_w = {{{w} + sw_cap_mim_dw * 1e6}}
.param unit_l = {{{l} + sw_cap_mim_dw * 1e6}}
rsigma sigma 0 {{1e6 * sw_mm_cmim / sqrt(unit_w * unit_l)}}
vsigma sigma 0 0
.control
set num_threads=1
op
print @rsigma[resistance]
.endc
.end
"""


def drawn_unit(netlist):
    """Width and length of the array's units, which must all be alike."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+sar10_cdac\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SystemExit(f"model_yield: {netlist} holds no sar10_cdac")
    sizes = set()
    for line in body.group(1).splitlines():
        if "sky130_fd_pr__cap_mim_m3_1" not in line:
            continue
        width = re.search(r"\bw=([\d.eE+-]+)", line)
        length = re.search(r"\bl=([\d.eE+-]+)", line)
        if not (width and length):
            raise SystemExit(f"model_yield: a unit without its size: {line.strip()}")
        sizes.add((float(width.group(1)), float(length.group(1))))
    if len(sizes) != 1:
        raise SystemExit(f"model_yield: the array holds {len(sizes)} unit sizes, one expected")
    return sizes.pop()


def unit_sigma(header, folder, width, length):
    deck = Path(folder) / "unit_sigma.sp"
    deck.write_text(SIGMA_DECK.format(header=header, w=width, l=length))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    found = re.findall(r"^@rsigma\[resistance\]\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        raise SystemExit(f"model_yield: ngspice gave no unit sigma (exit {result.returncode})")
    sigma = float(found[0]) * 1e-6
    if not 0 < sigma < 0.1:
        raise SystemExit(f"model_yield: unit sigma {sigma!r} is not a small positive share")
    return sigma


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    generator = np.random.default_rng(SEED)

    # Sweep of the unit sigma across the closed form's 50 to 99.9 %
    gaps = []
    for target in SWEEP_YIELDS:
        sigma = model.sigma_for_yield(target)
        closed = model.closed_form_yield(sigma)
        simulated = model.monte_carlo_yield(sigma, SWEEP_DIES, generator)
        label = f"{target * 100:g}".replace(".", "p")
        print(f"sweep_{label}_unit_sigma_pct = {sigma * 100:.4f}")
        print(f"sweep_{label}_closed_pct = {closed * 100:.3f}")
        print(f"sweep_{label}_monte_carlo_pct = {simulated * 100:.3f}")
        gaps.append(abs(simulated - closed) * 100)
    print(f"yield_gap_pp = {max(gaps):.3f}")

    # The drawn unit
    width, length = drawn_unit(os.environ["SIGNOFF_NETLIST"])
    sigma = unit_sigma(os.environ["SIGNOFF_HEADER"], folder, width, length)
    print(f"drawn_unit_w_um = {width:g}")
    print(f"drawn_unit_l_um = {length:g}")
    print(f"drawn_unit_sigma_pct = {sigma * 100:.4f}")
    print(f"drawn_closed_pct = {model.closed_form_yield(sigma) * 100:.4f}")
    print(f"dnl_yield_pct = {model.monte_carlo_yield(sigma, DRAWN_DIES, generator) * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, OSError) as error:
        sys.exit(f"model_yield: {error}")
    except KeyError as error:
        unset_variable("model_yield", error)
