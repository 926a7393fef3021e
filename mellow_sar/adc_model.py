"""adc_model: block runs at the bench's corner and seed, then the model's linearity and spectrum"""

import os
import sys

from . import histogram, logs, spectrum
from .model_bench import (RAMP_SAMPLES, SINE_CYCLES, SINE_SAMPLES, BenchError, Runner, array_capacitance,
                          array_sum, block_parameters, capacitor_parameters, report, run_model)

SINE = [f"+sine={SINE_SAMPLES}", f"+cycles={SINE_CYCLES}", "+level=-1"]


def linearity(runner, parameters, noise, seed):
    codes = run_model(runner.folder, "ramp", parameters, [f"+ramp={RAMP_SAMPLES}"], noise=noise, seed=seed)
    result = histogram.ramp_linearity(codes)
    print(f"missing_codes = {len(result.missing_codes)}")
    print(f"dnl_lsb = {result.peak_dnl_lsb:.4f}")
    print(f"inl_lsb = {result.peak_inl_lsb:.4f}")
    print(f"worst DNL at code {result.worst_dnl_code}, worst INL at code {result.worst_inl_code}", file=sys.stderr)


def sine(runner, name, parameters, stimulus=(), suffix=""):
    """Run the -1 dBFS sine near Nyquist in the model with its noise and print its spectrum."""
    codes = run_model(runner.folder, name, parameters, SINE + list(stimulus), noise=True, seed=1)
    sndr = spectrum.sndr_db(codes)
    print(f"sndr{suffix}_db = {sndr:.3f}")
    print(f"sfdr{suffix}_db = {spectrum.sfdr_db(codes):.3f}")
    print(f"enob{suffix} = {(sndr - 1.76) / 6.02:.3f}")
    sys.stdout.flush()


def main():
    try:
        runner = Runner()
        seed = os.environ.get("SIGNOFF_SEED", "")

        # Mismatch sample: only DNL is judged, so the capacitors alone are simulated and every
        # other block is left ideal and silent.
        if seed:
            print(f"mismatch seed {seed}: capacitors alone, other blocks ideal", file=sys.stderr)
            parameters = capacitor_parameters(array_capacitance(runner))
            for side in "pn":
                print(f"array_{side}_ff = {array_sum(parameters, side)[1]:.3f}")
            linearity(runner, parameters, noise=False, seed=int(seed))
            return 0

        # Corner: every block, then the model with its noise
        parameters, trips = block_parameters(runner)
        report(parameters, trips)
        linearity(runner, parameters, noise=True, seed=1)
        sine(runner, "sine", parameters)
    except (BenchError, logs.LogError, histogram.RecordError, spectrum.RecordError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
