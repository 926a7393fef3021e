"""model_agreement: the DC bench's inputs on transistors and in the model, at the bench's corner"""

import sys

import numpy as np

from . import histogram, logs
from .model_bench import BenchError, Runner, block_parameters, report, run_model

CONVERSIONS = 8


def code_difference(model_codes, transistor_codes):
    """Return the largest difference of two equal-length code lists, in LSB."""
    model_codes = np.asarray(model_codes, dtype=int)
    transistor_codes = np.asarray(transistor_codes, dtype=int)
    if model_codes.shape != transistor_codes.shape or not model_codes.size:
        raise BenchError(f"{model_codes.size} model codes against {transistor_codes.size} transistor codes")
    return int(np.max(np.abs(model_codes - transistor_codes)))


def main():
    try:
        runner = Runner()
        parameters, trips = block_parameters(runner, noise=False)
        report(parameters, trips)

        # convert on transistors
        text = runner.simulate("benches/adc_dc.sp", "transistors")
        conversions = logs.records(text, "conversion", 2, CONVERSIONS)
        inputs = [values[0] for values in conversions.values()]
        transistor_codes = np.array([values[1] for values in conversions.values()], dtype=int)

        # convert the same inputs in the model, without noise
        listed = runner.folder / "inputs.txt"
        listed.write_text("".join(f"{value:.9g}\n" for value in inputs))
        model_codes = run_model(runner.folder, "model", parameters, [f"+inputs={listed}"], noise=False)
        if len(model_codes) != CONVERSIONS:
            raise BenchError(f"the model gave {len(model_codes)} codes, not {CONVERSIONS}")

        for value, transistor, model in zip(inputs, transistor_codes, model_codes):
            print(f"input {value * 1e3:9.3f} mV: transistors {transistor:4d}, model {model:4d}", file=sys.stderr)
        print(f"code_difference_lsb = {code_difference(model_codes, transistor_codes)}")
    except (BenchError, logs.LogError, histogram.RecordError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
