"""model_agreement: the DC bench's inputs with asynchronous bit timing, on transistors and in the model"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import adc_async, histogram, linearity, logs, spectrum
from .adc_model import sine
from .model_bench import BenchError, Runner, agreement, block_parameters, printed, report


def blocks(runner, trim):
    """Run the settling run, every block of the model and the loop's gates, one after another."""
    adc_async.settling_margin(runner, trim)
    parameters, trips = block_parameters(runner, noise=True, at_once=1)
    return parameters, trips, adc_async.loop_parameters(runner, trim)


def main():
    try:
        runner = Runner()
        trim = adc_async.trimmed(runner)

        # Convert on transistors while the blocks run beside it
        with ThreadPoolExecutor(max_workers=2) as pool:
            converter = pool.submit(adc_async.convert, runner, trim)
            parts = pool.submit(blocks, runner, trim)
            text = converter.result()
            parameters, trips, loop = parts.result()
        report(parameters, trips, gain_name="implied_gain_error_pct")
        loop_path = runner.folder / "converter" / "loop.txt"
        figures, volts, codes = adc_async.converter_figures(text, loop_path, adc_async.corner_supply())
        adc_async.print_figures(adc_async.busy_agreement(figures, trim))

        # Convert the same inputs in the model's asynchronous loop, without noise
        parameters = {**parameters, **loop}
        print(f"code_difference_lsb = {agreement(runner.folder, parameters, volts, codes, ['+async'])}")

        # Run the sine in the asynchronous loop with the model's noise
        sine(runner, "sine_async", parameters, ["+async"], suffix="_async")
        text = (Path(runner.folder) / "sine_async" / "model.log").read_text()
        print(f"conversion_time_model_ns = {printed(text, 'conversion_time_ns', 'sine_async'):.3f}")
        print(f"ovr_model = {printed(text, 'ovr_count', 'sine_async'):g}")
    except (BenchError, logs.LogError, linearity.RecordError, histogram.RecordError, spectrum.RecordError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
