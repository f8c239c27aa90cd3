#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarmix.spectrum import read_record  # noqa: E402
from jarmix.wakeup import measure, node_settling  # noqa: E402

NODES = ("lgp", "vblo", "dp")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        reference, wake = read_record(folder / "wakeup_ref.txt"), read_record(folder / "wakeup_run.txt")
        result = measure(reference, wake)
        edge = result.edge_ns * 1e-9
        nodes = [node_settling(reference, wake, name, edge) for name in NODES]
    except ValueError as error:
        print(f"wakeup_post: {error}", file=sys.stderr)
        return 1
    print(result.report())
    for node in nodes:
        print(node.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
