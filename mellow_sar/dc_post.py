"""Code error of the conversions that adc_dc reads"""

import argparse
import sys

from . import linearity, logs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--conversions", type=int, required=True, help="conversions that the bench reads")
    arguments = parser.parse_args(argv)
    try:
        read = logs.records(logs.run_log(arguments.folder), "conversion", 2, arguments.conversions)
        volts = [values[0] for values in read.values()]
        codes = [values[1] for values in read.values()]
        fit = linearity.best_fit(volts, codes)
    except (logs.LogError, linearity.RecordError) as error:
        print(f"Error: {error}")
        return 1
    for (index, (vin, code)), error in zip(read.items(), fit.errors_lsb):
        print(f"conversion {index}: {vin * 1e3:9.2f} mV  code {code:5.0f}  error {error:+.3f} LSB", file=sys.stderr)
    print(f"code_error_lsb = {fit.code_error_lsb:.4f}")
    print(f"offset_lsb = {fit.offset_lsb:.4f}")
    print(f"gain_error_pct = {fit.gain_error_pct:.4f}")
    print(f"worst_input_mv = {volts[fit.worst_index] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
