"""adc_dc: the DC inputs converted on transistors and in the model"""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import dc_post, histogram, linearity, logs
from .model_bench import BenchError, Runner, agreement, block_parameters, printed, report

CONVERSIONS = 8


def main():
    try:
        runner = Runner()

        # Convert on transistors while the blocks run one after another beside it
        with ThreadPoolExecutor(max_workers=2) as pool:
            converter = pool.submit(runner.simulate, "benches/adc_dc.sp", "converter")
            blocks = pool.submit(block_parameters, runner, False, 1)
            text = converter.result()
            parameters, trips = blocks.result()

        volts, codes, fit = dc_post.dc_figures(text, CONVERSIONS)
        dc_post.print_fit(volts, fit)
        for name in ("top_cm_shift_mv", "repeat_code_difference"):
            print(f"{name} = {printed(text, name, 'converter'):.6g}")
        report(parameters, trips, gain_name="implied_gain_error_pct")

        # Convert the same inputs in the model, without noise
        print(f"code_difference_lsb = {agreement(runner.folder, parameters, volts, codes)}")
    except (BenchError, logs.LogError, linearity.RecordError, histogram.RecordError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
