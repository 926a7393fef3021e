"""Code error of the conversions that adc_dc reads"""

import argparse
import sys

from . import linearity, logs


def dc_figures(text, conversions):
    """Return the inputs, the codes and the best-fit line of the conversion records in a log."""
    read = logs.records(text, "conversion", 2, conversions)
    volts = [values[0] for values in read.values()]
    codes = [values[1] for values in read.values()]
    fit = linearity.best_fit(volts, codes)
    for (index, (vin, code)), error in zip(read.items(), fit.errors_lsb):
        print(f"conversion {index}: {vin * 1e3:9.2f} mV  code {code:5.0f}  error {error:+.3f} LSB", file=sys.stderr)
    return volts, codes, fit


def print_fit(volts, fit):
    print(f"code_error_lsb = {fit.code_error_lsb:.4f}")
    print(f"offset_lsb = {fit.offset_lsb:.4f}")
    print(f"gain_error_pct = {fit.gain_error_pct:.4f}")
    print(f"worst_input_mv = {volts[fit.worst_index] * 1e3:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--conversions", type=int, required=True, help="conversions that the bench reads")
    arguments = parser.parse_args(argv)
    try:
        volts, _, fit = dc_figures(logs.run_log(arguments.folder), arguments.conversions)
    except (logs.LogError, linearity.RecordError) as error:
        print(f"Error: {error}")
        return 1
    print_fit(volts, fit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
