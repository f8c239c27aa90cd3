#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarmix.im2_block import measure  # noqa: E402
from jarmix.spectrum import read_record  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = measure(read_record(folder / "im2_block_inj.txt"), read_record(folder / "im2_block_plain.txt"),
                          read_record(folder / "im2_block_ideal.txt"))
    except ValueError as error:
        print(f"im2_block_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
