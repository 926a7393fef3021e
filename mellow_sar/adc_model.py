"""adc_model: block runs at the bench's corner and seed, then the model's linearity and spectrum"""

import os
import sys
from pathlib import Path

from . import delay_trim, histogram, logs, spectrum
from .model_bench import (RAMP_SAMPLES, SINE_CYCLES, SINE_SAMPLES, BenchError, Runner, array_capacitance,
                          array_sum, block_parameters, capacitor_parameters, printed, report, run_model)

LOOP_FIGURES = ("gate_ns", "valid_copy_ns", "precharge_ns", "copy_margin_ns")


def linearity(runner, parameters, noise, seed):
    codes = run_model(runner.folder, "ramp", parameters, [f"+ramp={RAMP_SAMPLES}"], noise=noise, seed=seed)
    result = histogram.ramp_linearity(codes)
    print(f"missing_codes = {len(result.missing_codes)}")
    print(f"dnl_lsb = {result.peak_dnl_lsb:.4f}")
    print(f"inl_lsb = {result.peak_inl_lsb:.4f}")
    print(f"worst DNL at code {result.worst_dnl_code}, worst INL at code {result.worst_inl_code}", file=sys.stderr)


def loop_parameters(runner):
    """Return the trim code and the asynchronous loop's parameters at the corner, in ns."""
    trim = delay_trim.search(runner)
    text = runner.simulate("benches/model/loop_timing.sp", "loop_timing")
    timing = {name: printed(text, name, "loop_timing") for name in LOOP_FIGURES}
    print(f"trim_code = {trim.code}")
    print(f"t3_corner_ns = {trim.t3_corner_ns:.4f}")
    for name, value in timing.items():
        print(f"{name} = {value:.4f}")
    sys.stdout.flush()
    loop = {name: timing[name] for name in ("gate_ns", "valid_copy_ns", "precharge_ns")}
    loop["t3_ns"] = trim.t3_corner_ns
    loop["delay_rise_ns"] = trim.corner[trim.code]["rise_ns"]
    return loop


def async_sine(runner, parameters, loop, stimulus):
    """Run the sine in the asynchronous mode and print its spectrum and loop figures."""
    codes = run_model(runner.folder, "sine_async", {**parameters, **loop}, stimulus + ["+async"], noise=True, seed=1)
    text = (Path(runner.folder) / "sine_async" / "model.log").read_text()
    sndr = spectrum.sndr_db(codes)
    print(f"sndr_async_db = {sndr:.3f}")
    print(f"sfdr_async_db = {spectrum.sfdr_db(codes):.3f}")
    print(f"enob_async = {(sndr - 1.76) / 6.02:.3f}")
    print(f"conversion_time_model_ns = {printed(text, 'conversion_time_ns', 'sine_async'):.3f}")
    print(f"ovr_model = {printed(text, 'ovr_count', 'sine_async'):g}")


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
        stimulus = [f"+sine={SINE_SAMPLES}", f"+cycles={SINE_CYCLES}", "+level=-1"]
        codes = run_model(runner.folder, "sine", parameters, stimulus, noise=True, seed=1)
        sndr = spectrum.sndr_db(codes)
        print(f"sndr_db = {sndr:.3f}")
        print(f"sfdr_db = {spectrum.sfdr_db(codes):.3f}")
        print(f"enob = {(sndr - 1.76) / 6.02:.3f}")
        sys.stdout.flush()

        # The same sine with asynchronous bit timing at the corner's trim code
        async_sine(runner, parameters, loop_parameters(runner), stimulus)
    except (BenchError, logs.LogError, histogram.RecordError, spectrum.RecordError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
