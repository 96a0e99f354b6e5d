"""Command bench adc_dc: trim search through the whole converter, then eight DC inputs."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from sar10 import measure, trim
from sar10.waveform import done_codes, read_columns

ROOT = Path.cwd()
FIRST_SAMPLE_NS = 1375
PERIOD_NS = 2000
DONE_AFTER_SAMPLE_NS = 1250
INPUT_STEP_AFTER_SAMPLE_NS = 100

DC_INPUTS_V = np.linspace(-1.14, 1.14, 8)
RESET_CHECK_INPUT_V = 0.3

# Noise-free transients give the same code every time, so each trim read
# converts a fixed, symmetric set of small inputs around zero. They stand in
# for the tester's noise and make the balance graded near the threshold.
DITHER_MV = (-0.9, -0.3, 0.3, 0.9)

DECK = """* SAR10 converter at DC, {name}
.include {header}
.include {netlist}
.include {root}/cells/sar10_core.spice
{logic}

vdd vdd 0 {{vdd}}
vrefp_source vrefp_supply 0 {{vrefp}}
rrefp vrefp_supply vrefp 10
vcm_source vcm_supply 0 {{vcm}}
rvcm vcm_supply vcm 10
vclk clk_source 0 pulse(0 {{vdd}} 0 1n 1n 61.5n 125n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 580n 0 581n {{vdd}})
rrst rst_source rst_n 50
ven en_source 0 {{vdd}}
ren en_source en 50

* Differential input, stepped during each hold
vinp vinp_source 0 pwl({positive})
rinp vinp_source vinp 50
vinn vinn_source 0 pwl({negative})
rinn vinn_source vinn 50

* Trim pins
{trim}

xcore vinp vinn vrefp vcm vdd 0 sample comp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim5 trim4 trim3 trim2 trim1 trim0 outp outn sar10_core
xlogic clk rst_n en outp outn sample comp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd sar10_logic

.options klu
.tran 5n {stop}n 0 50n
.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.control
set num_threads=1
run
linearize v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata {name}.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
"""


class Converter:
    """Runs the transistor converter in ngspice and returns its codes."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        logic = (ROOT / "benches" / "sar10_logic.spice").read_text()
        self.logic = logic.replace("$ROOT", str(ROOT))
        self.runs = 0

    def convert(self, inputs_v, word):
        inputs_v = list(inputs_v)
        self.runs += 1
        name = f"dc_run{self.runs:02d}"
        stop = FIRST_SAMPLE_NS + PERIOD_NS * (len(inputs_v) - 1) + DONE_AFTER_SAMPLE_NS + 200
        text = DECK.format(
            name=name, header=self.header, netlist=self.netlist, root=ROOT, logic=self.logic,
            positive=self._pwl(inputs_v, +0.5), negative=self._pwl(inputs_v, -0.5),
            trim=self._trim(word), stop=stop,
        )
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=self.folder,
                                stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        text_log = log.read_text(errors="replace") if log.exists() else ""
        if result.returncode != 0 or "rror" in text_log and "no error" not in text_log.lower():
            raise SystemExit(f"{name}: ngspice failed (exit {result.returncode}); see {log}")

        time, vectors = read_columns(self.folder / f"{name}.txt", 11)
        edges, codes = done_codes(time, vectors[0], vectors[1:])
        expected = (FIRST_SAMPLE_NS + DONE_AFTER_SAMPLE_NS + PERIOD_NS * np.arange(len(inputs_v))) * 1e-9
        if codes.size != len(inputs_v) or np.max(np.abs(edges - expected)) > 20e-9:
            raise SystemExit(f"{name}: {codes.size} DONE pulses at unexpected times, {len(inputs_v)} expected")
        return codes

    @staticmethod
    def _pwl(inputs_v, sign):
        points = [(0.0, inputs_v[0])]
        for index, level in enumerate(inputs_v[1:]):
            start = (FIRST_SAMPLE_NS + PERIOD_NS * index + INPUT_STEP_AFTER_SAMPLE_NS) * 1e-9
            points += [(start, points[-1][1]), (start + 1e-9, level)]
        return " ".join(f"{time:.10g} {{vcm + {sign * level:.9g}}}" for time, level in points)

    @staticmethod
    def _trim(word):
        lines = []
        for pin, level in zip(range(5, -1, -1), trim.word_pins(word)):
            lines.append(f"vtrim{pin} trim{pin} 0 {{{level}*vdd}}")
        return "\n".join(lines)


def narrow(low, high, levels, above):
    """Bracket of the 511|512 threshold from codes at rising input levels."""
    if np.any(np.diff(above.astype(int)) < 0):
        raise SystemExit(f"codes do not rise with the input at {levels} mV")
    edges = np.concatenate(([low], levels, [high]))
    crossing = int(np.argmax(above)) if above.any() else levels.size
    return edges[crossing], edges[crossing + 1]


def converter_threshold_mv(converter, word, rounds=2):
    """Input at which the codes cross 511|512, four levels a run."""
    levels = np.array([-2.0, -0.5, 0.5, 2.0])
    above = converter.convert(levels * 1e-3, word) >= 512
    if above[0] or not above[-1]:
        raise SystemExit(f"the 511|512 threshold lies outside +/-2 mV at word {word}")
    low, high = narrow(levels[0], levels[-1], levels[1:-1], above[1:-1])
    for _ in range(rounds - 1):
        levels = np.linspace(low, high, 6)[1:-1]
        low, high = narrow(low, high, levels, converter.convert(levels * 1e-3, word) >= 512)
    return 0.5 * (low + high), 0.5 * (high - low)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    converter = Converter(folder)

    # Trim search on DOUT
    def read(word):
        return converter.convert(np.array(DITHER_MV) * 1e-3, word)

    result = trim.search(read)
    print(f"trim_word = {result.word}")
    print(f"trim_balance = {result.balance:.3f}")
    print(f"trim_reads = {result.reads}")
    residual, resolution = converter_threshold_mv(converter, result.word)
    print(f"residual_mv = {residual:.3f}")
    print(f"residual_resolution_mv = {resolution:.3f}")

    # First conversion after reset, then eight DC inputs
    inputs = [RESET_CHECK_INPUT_V, RESET_CHECK_INPUT_V] + list(DC_INPUTS_V)
    codes = converter.convert(inputs, result.word)
    print(f"first_conversion_diff_lsb = {int(codes[0]) - int(codes[1])}")
    linearity = measure.endpoint_linearity(DC_INPUTS_V, codes[2:])
    for volts, code in zip(DC_INPUTS_V, codes[2:]):
        print(f"dc_code_{'m' if volts < 0 else 'p'}{abs(volts) * 1000:04.0f}mv = {code}")
    print(f"inl_max_lsb = {linearity.inl_max_lsb:.3f}")
    print(f"gain_error_pct = {linearity.gain_error_pct:.3f}")
    print(f"offset_error_lsb = {linearity.offset_error_lsb:.3f}")
    print(f"full_scale_v = {linearity.full_scale_v:.4f}")
    print(f"spice_runs = {converter.runs}")


if __name__ == "__main__":
    try:
        main()
    except trim.TrimError as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
    except ValueError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
