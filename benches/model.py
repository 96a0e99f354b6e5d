"""Command bench model: the converter model on steps, offset and noise simulated at the corner and sample."""
import json
import os
import sys
from pathlib import Path

# one thread a run, set before numpy loads its BLAS
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sar10 import comparator_trim, measure, model, model_parameters, trim  # noqa: E402
from sar10.waveform import unset_variable  # noqa: E402

NOMINAL_SEED = 1


def run_seed():
    seed = os.environ.get("SIGNOFF_SEED", "")
    return int(seed) if seed.strip() else NOMINAL_SEED


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    seed = run_seed()

    # Steps and top-plate capacitance from the core
    steps = model_parameters.core_steps(header, netlist, folder)

    # Comparator: noise estimate, the tester's word and the offset left at it
    outcome = comparator_trim.trim_comparator(header, netlist, folder, seed, float(os.environ["SIGNOFF_VDD"]),
                                              float(os.environ["SIGNOFF_VCM"]), name="model_comparator")
    converter = model.Converter(
        steps.up_p, steps.dn_p, steps.up_n, steps.dn_n,
        offset_v=outcome.residual, noise_v=outcome.noise_sigma,
        ktc_v=model.ktc_sigma(steps.top_capacitance, temperature),
        top_capacitance_f=steps.top_capacitance)

    # The parameters, for the datasheet's curves
    record = {name: getattr(converter, name).tolist() for name in ("up_p", "dn_p", "up_n", "dn_n")}
    record.update(offset_v=converter.offset_v, noise_v=converter.noise_v, ktc_v=converter.ktc_v,
                  top_capacitance_f=converter.top_capacitance_f, corner=os.environ.get("SIGNOFF_CORNER"),
                  seed=seed)
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    # Long coherent sine, ramp histogram and switching energy
    generator = np.random.default_rng([seed, 7])
    codes, figures = converter.sine(generator)
    linearity = converter.ramp_histogram(generator)
    quiet = model.Converter(steps.up_p, steps.dn_p, steps.up_n, steps.dn_n, offset_v=outcome.residual)
    _, quiet_figures = quiet.sine(None)
    energy = converter.switching_energy(codes).mean()

    gain = converter.rise.sum() / ((model.VREFP_V - model.VCM_V) * 2 * (model.UNITS - 1) / model.UNITS)
    binary = gain * (2 * (model.VREFP_V - model.VCM_V)) * (1 << np.arange(model.CAPACITORS)) / model.UNITS
    weight_error = (0.5 * (converter.rise - converter.fall) - binary) / measure.LSB_V

    print(f"sndr_db = {figures.sndr_db:.3f}")
    print(f"snr_db = {figures.snr_db:.3f}")
    print(f"sfdr_db = {figures.sfdr_db:.3f}")
    print(f"enob = {figures.enob:.3f}")
    print(f"sndr_noiseless_db = {quiet_figures.sndr_db:.3f}")
    print(f"dnl_max_lsb = {linearity.dnl_max_lsb:.4f}")
    print(f"inl_max_lsb = {linearity.inl_max_lsb:.4f}")
    print(f"missing_codes = {linearity.missing_codes}")
    print(f"gain = {gain:.5f}")
    levels = converter.transitions()
    print(f"full_scale_v = {(levels[-1] - levels[0]) * measure.CODES / (measure.CODES - 2):.4f}")
    print(f"weight_error_max_lsb = {np.max(np.abs(weight_error)):.4f}")
    for bit in range(model.CAPACITORS - 1, -1, -1):
        print(f"weight_error_c{bit}_lsb = {weight_error[bit]:.4f}")
    print(f"top_capacitance_pf = {steps.top_capacitance * 1e12:.4f}")
    print(f"ktc_sigma_mv = {converter.ktc_v * 1e3:.4f}")
    print(f"noise_sigma_mv = {converter.noise_v * 1e3:.4f}")
    print(f"trim_word = {outcome.word}")
    print(f"offset_untrimmed_mv = {outcome.untrimmed * 1e3:.4f}")
    print(f"offset_mv = {outcome.residual * 1e3:.4f}")
    print(f"energy_pj = {energy * 1e12:.4f}")
    print(f"reference_power_uw = {energy * model.SAMPLE_RATE * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, model_parameters.ParameterError, comparator_trim.SimulationError,
            trim.TrimError, OSError) as error:
        sys.exit(f"model: {error}")
    except KeyError as error:
        unset_variable("model", error)
