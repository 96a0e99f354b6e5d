"""Command bench adc_dc: the comparator's trim word at the corner, DC inputs and their decisions, and at tt the search through DOUT."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from sar10 import adc_trim, comparator_trim, decisions, measure, model, model_parameters, trim
from sar10.cores import side_by_side
from sar10.waveform import done_codes, read_columns

ROOT = Path.cwd()
FIRST_SAMPLE_NS = 1375
PERIOD_NS = 2000
DONE_AFTER_SAMPLE_NS = 1250
INPUT_STEP_AFTER_SAMPLE_NS = 100

DC_INPUTS_V = np.linspace(-1.14, 1.14, 8)
# One input on each side of zero within an LSB, for the MSB transition's decisions
NEAR_ZERO_V = (-0.0013, 0.0006)
RESET_CHECK_INPUT_V = 0.3
NOMINAL_SEED = 1

# Production trims at 27 C and 1.8 V, and the search through the converter takes
# about 25 conversions, so it runs at tt alone
CONVERTER_SEARCH_CORNERS = ("tt",)

# Comparator clock, its output and the top plates, at every time point
PLATES = "v(comp_clk) v(outp) v(xcore.topp) v(xcore.topn)"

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
* 8 MHz, every edge a PWL point: a PULSE source loses some edges' breakpoints
.include {root}/benches/sar10_clock.spice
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
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 outp outn sar10_core
xlogic clk rst_n en outp outn sample comp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done vdd sar10_logic

* The default reltol of 1e-3 lets the solver decide the comparator at ss_cold:
* decisions at ideal residues up to 0.34 LSB went the wrong way. At 3e-4 every
* decision agrees with a run at 1e-4 (design failure notes).
.options klu bypass=1 reltol=3e-4
.tran 5n {stop}n 0 50n
.save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0){plates_save}
.control
set num_threads=1
run
{plates_write}linearize v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
wrdata {name}.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
"""


def run_seed():
    """The sample's seed, or a fixed one for a run without mismatch."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    return int(seed) if seed.strip() else NOMINAL_SEED


def comparator_word():
    """The tester's search on the comparator alone at this corner."""
    return comparator_trim.trim_comparator(
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
        run_seed(), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCM"]))


class Converter:
    """Runs the transistor converter in ngspice and returns its codes."""

    def __init__(self, folder, plates=False):
        self.folder = Path(folder)
        self.plates = plates
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        logic = (ROOT / "benches" / "sar10_logic.spice").read_text()
        self.logic = logic.replace("$ROOT", str(ROOT))
        self.runs = 0

    def convert(self, inputs_v, words):
        """Codes of the inputs, one conversion each, with one trim word for all or one each."""
        return self.finish(self.start(inputs_v, words))

    def start(self, inputs_v, words):
        """Start a run in the background and return what finish needs."""
        inputs_v = list(inputs_v)
        words = [words] * len(inputs_v) if isinstance(words, int) else list(words)
        if len(words) != len(inputs_v):
            raise SystemExit(f"{len(words)} trim words for {len(inputs_v)} inputs")
        self.runs += 1
        name = f"dc_run{self.runs:02d}"
        stop = FIRST_SAMPLE_NS + PERIOD_NS * (len(inputs_v) - 1) + DONE_AFTER_SAMPLE_NS + 200
        text = DECK.format(
            name=name, header=self.header, netlist=self.netlist, root=ROOT, logic=self.logic,
            positive=self._pwl(inputs_v, +0.5), negative=self._pwl(inputs_v, -0.5),
            trim=self._trim(words), stop=stop,
            plates_save=f" {PLATES}" if self.plates else "",
            plates_write=f"wrdata {name}_plates.txt {PLATES}\n" if self.plates else "",
        )
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=self.folder,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                   stderr=subprocess.STDOUT)
        return name, len(inputs_v), process

    def finish(self, started):
        """Wait for a run and return its codes."""
        name, count, process = started
        log = self.folder / f"{name}.log"
        returncode = process.wait()
        text_log = log.read_text(errors="replace") if log.exists() else ""
        if returncode != 0 or "rror" in text_log and "no error" not in text_log.lower():
            raise SystemExit(f"{name}: ngspice failed (exit {returncode}); see {log}")

        time, vectors = read_columns(self.folder / f"{name}.txt", 11)
        edges, codes = done_codes(time, vectors[0], vectors[1:])
        expected = (FIRST_SAMPLE_NS + DONE_AFTER_SAMPLE_NS + PERIOD_NS * np.arange(count)) * 1e-9
        if codes.size != count or np.max(np.abs(edges - expected)) > 20e-9:
            raise SystemExit(f"{name}: {codes.size} DONE pulses at unexpected times, {count} expected")
        return codes

    def decisions(self, name, inputs_v):
        """Figures of every decision of a finished run that saved the plates."""
        time, vectors = read_columns(self.folder / f"{name}_plates.txt", 4)
        return decisions.judge(inputs_v, time, *vectors)

    @staticmethod
    def _steps(values):
        """Points of a waveform that takes each value for one conversion, stepped during hold."""
        points = [(0.0, values[0])]
        for index, value in enumerate(values[1:]):
            start = (FIRST_SAMPLE_NS + PERIOD_NS * index + INPUT_STEP_AFTER_SAMPLE_NS) * 1e-9
            points += [(start, points[-1][1]), (start + 1e-9, value)]
        return points

    @classmethod
    def _pwl(cls, inputs_v, sign):
        return " ".join(f"{time:.10g} {{vcm + {sign * level:.9g}}}" for time, level in cls._steps(inputs_v))

    @classmethod
    def _trim(cls, words):
        # Trim pins move with the inputs, 100 ns into the hold before each conversion
        levels = [trim.word_pins(word) for word in words]
        lines = []
        for index, pin in enumerate(range(len(levels[0]) - 1, -1, -1)):
            points = cls._steps([level[index] for level in levels])
            wave = " ".join(f"{time:.10g} {{{value}*vdd}}" for time, value in points)
            lines.append(f"vtrim{pin} trim{pin}_source 0 pwl({wave})")
            lines.append(f"rtrim{pin} trim{pin}_source trim{pin} 50")
        return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Word from the tester's search on the comparator alone at this corner
    outcome = comparator_word()
    print(f"trim_word = {outcome.word}")
    print(f"comparator_residual_mv = {outcome.residual * 1e3:.4f}")

    # First conversion after reset, eight DC inputs and two next to zero. At tt the
    # search through DOUT runs in a second ngspice process with its own folder,
    # beside this run where the cores allow.
    converter = Converter(folder, plates=True)
    inputs = [RESET_CHECK_INPUT_V, RESET_CHECK_INPUT_V] + list(DC_INPUTS_V) + list(NEAR_ZERO_V)
    started = converter.start(inputs, outcome.word)
    run = started[0]
    if side_by_side(2) < 2:
        codes = converter.finish(started)
        started = None
    found = searcher = None
    try:
        if os.environ.get("SIGNOFF_CORNER") in CONVERTER_SEARCH_CORNERS:
            (folder / "search").mkdir(exist_ok=True)
            searcher = Converter(folder / "search")
            found = adc_trim.search(searcher, outcome.noise_sigma, run_seed(), outcome.thresholds)
    finally:
        if started is not None:
            codes = converter.finish(started)

    print(f"first_conversion_diff_lsb = {int(codes[0]) - int(codes[1])}")
    dc_codes = codes[2:2 + len(DC_INPUTS_V)]
    linearity = measure.endpoint_linearity(DC_INPUTS_V, dc_codes)
    ideal, slope, intercept = measure.fitted_quantizer(DC_INPUTS_V, dc_codes)
    for volts, code, expected in zip(DC_INPUTS_V, dc_codes, ideal):
        name = f"{'m' if volts < 0 else 'p'}{abs(volts) * 1000:04.0f}mv"
        print(f"dc_code_{name} = {code}")
        print(f"dc_ideal_code_{name} = {expected}")
        print(f"dc_code_diff_{name} = {int(code) - int(expected)}")
    print(f"ideal_code_diff_max = {int(np.max(np.abs(dc_codes - ideal)))}")
    print(f"ideal_gain_pct = {(slope * measure.LSB_V - 1) * 100:.3f}")
    print(f"ideal_zero_code = {intercept:.3f}")
    print(f"inl_max_lsb = {linearity.inl_max_lsb:.3f}")
    print(f"gain_error_pct = {linearity.gain_error_pct:.3f}")
    print(f"offset_error_lsb = {linearity.offset_error_lsb:.3f}")
    print(f"full_scale_v = {linearity.full_scale_v:.4f}")

    # The model on the core's steps from this run's corner, with the comparator's
    # offset at the word, beside the transistors' codes
    steps = model_parameters.core_steps(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    converter_model = model.Converter(steps.up_p, steps.dn_p, steps.up_n, steps.dn_n, offset_v=outcome.residual)
    model_codes = converter_model.convert(DC_INPUTS_V)
    for volts, code in zip(DC_INPUTS_V, model_codes):
        print(f"model_code_{'m' if volts < 0 else 'p'}{abs(volts) * 1000:04.0f}mv = {code}")
    print(f"model_code_diff_lsb = {int(np.max(np.abs(model_codes - dc_codes)))}")

    # Every decision of the run against its ideal residue
    for volts, code in zip(NEAR_ZERO_V, codes[2 + len(DC_INPUTS_V):]):
        print(f"near_zero_code_{'m' if volts < 0 else 'p'}{abs(volts) * 1e6:04.0f}uv = {code}")
    for name, value in converter.decisions(run, inputs).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    # The tester's search end to end, reading DOUT
    if found is not None:
        print(f"converter_trim_word = {found.word}")
        print(f"converter_trim_balance = {found.balance:.4f}")
        print(f"converter_trim_reads = {found.reads}")
        print(f"converter_residual_mv = {found.residual * 1e3:.4f}")
        print(f"converter_residual_abs_mv = {abs(found.residual) * 1e3:.4f}")
        print(f"converter_residual_resolution_mv = {found.resolution * 1e3:.4f}")
        print(f"converter_trim_conversions = {found.conversions}")
        print(f"converter_trim_runs = {searcher.runs}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, comparator_trim.SimulationError, adc_trim.SearchError,
            model_parameters.ParameterError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        sys.exit(1)
    except ValueError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        sys.exit(f"adc_dc: {error}")
    except KeyError as error:
        from sar10.waveform import unset_variable
        unset_variable("adc_dc", error)
