"""adc_power_async: power of the converter with the flow's controller netlist in the asynchronous mode"""

import sys

from . import delay_trim, logs
from .model_bench import BenchError, Runner, printed

FIGURES = ("power_uw", "supply_uw", "reference_uw", "controller_uw", "comparator_uw", "samplers_uw",
           "switches_uw", "delay_uw", "rest_uw", "eoc_pulses", "gate_code_error_lsb")


def main():
    try:
        runner = Runner()

        # Trim as at test, on this corner's process
        trim = delay_trim.search(runner)
        print(f"trim_code = {trim.code}")
        print(f"t3_corner_ns = {trim.t3_corner_ns:.3f}")
        sys.stdout.flush()

        # Convert three inputs with the controller as kit cells
        text = runner.simulate("benches/adc_power.sp", "converter", {"async_en": 1, "trim": trim.code})
        for name in FIGURES:
            print(f"{name} = {printed(text, name, 'converter'):.6g}")
    except (BenchError, logs.LogError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
