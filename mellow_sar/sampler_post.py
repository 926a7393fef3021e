"""Spectrum and hold droop of the samples that sampler_sfdr holds"""

import argparse
import sys

import numpy as np

from . import linearity, logs, spectrum


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--samples", type=int, required=True, help="samples in the coherent record")
    arguments = parser.parse_args(argv)
    try:
        text = logs.run_log(arguments.folder)
        held = logs.records(text, "held", 1, arguments.samples)
        record = np.array([values[0] for values in held.values()])
        print(f"read {len(record)} held samples, {record.min():.4f} V to {record.max():.4f} V", file=sys.stderr)
        print(f"sfdr_db = {spectrum.sfdr_db(record):.3f}")
        print(f"sndr_db = {spectrum.sndr_db(record):.3f}")
        print(f"thd_db = {spectrum.thd_db(record):.3f}")

        # take the worst hold of the record
        droops = logs.records(text, "droop", 1, arguments.samples)
        worst = max(droops, key=lambda index: droops[index][0])
        change = droops[worst][0]
        print(f"read {len(droops)} holds, worst in conversion {worst}: {change * 1e3:.4f} mV", file=sys.stderr)
        if not 0 <= change < 1:
            raise logs.LogError(f"hold {worst} changed by {change} V, so one of its measures failed")
        print(f"droop_lsb = {change / linearity.LSB_V:.4f}")
    except (logs.LogError, spectrum.RecordError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
