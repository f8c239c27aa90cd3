#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarmix.spectrum import read_record  # noqa: E402
from jarmix.twotone import measure, record_lo, record_pin_dbm  # noqa: E402


def main():
    # An optional argument names another pair, such as twotone_noinj_p0.txt and twotone_noinj_p180.txt
    prefix = sys.argv[1] if len(sys.argv) > 1 else "twotone"
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        records = [read_record(folder / f"{prefix}_p{phase}.txt") for phase in (0, 180)]
        result = measure(*records, pin_dbm=record_pin_dbm(*records), lo=record_lo(*records))
    except ValueError as error:
        print(f"twotone_post: {error}", file=sys.stderr)
        return 1
    print(result.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
