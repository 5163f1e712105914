import argparse
import os
import sys

import stage

LIMIT = 1.5e-3      # rebuilt error that counts as started, input-referred


def settled_from(records, limit=LIMIT):
    """Index of the first conversion from which every rebuilt error stays within limit, or None."""
    start = None
    for position, record in enumerate(records):
        if record is None or abs(record["error"]) > limit:
            start = None
        elif start is None:
            start = position
    return start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Conversions from a cold power-up until the stage converts")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "stage.txt"))
    parser.add_argument("--conversions", type=int, default=12)
    args = parser.parse_args(argv)
    records = []
    try:
        table = stage.read_table(args.data)
        for index in range(args.conversions):
            # A comparator still undecided while the supply comes up is a conversion not yet started.
            try:
                record = stage.conversion(table, index)
            except stage.UndecidedError as error:
                print(f"conversion {index}: {error}")
                records.append(None)
                continue
            stage.print_record(record)
            records.append(record)
    except stage.MeasureError as error:
        print(f"start-up measurement failed: {error}", file=sys.stderr)
        return 1
    start = settled_from(records)
    if start is None or start == len(records) - 1:
        print(f"start-up measurement failed: the last conversions are not within {LIMIT * 1e3:.1f} mV", file=sys.stderr)
        return 1
    print(f"conversions = {start}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
