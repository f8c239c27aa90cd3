#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarmix.spectrum import read_record  # noqa: E402
from jarmix.wakeup import characterise  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        result = characterise(read_record(folder / "wakeup_ref.txt"), read_record(folder / "wakeup_toggle.txt"))
    except ValueError as error:
        print(f"wakeup_toggle_post: {error}", file=sys.stderr)
        return 1
    print(result.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
