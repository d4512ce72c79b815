#!/usr/bin/env python3
"""Linearity figure from the linpoint lines of a bench run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import line_fit_deviation_pct, read_points  # noqa: E402

FULL_SCALE_A = 2e-6


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise ValueError("SIGNOFF_DIR is not set")
    log = Path(directory) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log} does not exist")

    points = read_points(log.read_text(errors="replace"), "linpoint", 3)
    swing = [point[0] for point in points]
    current = [point[1] for point in points]
    print(f"dev_pct = {line_fit_deviation_pct(swing, current, FULL_SCALE_A):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        sys.exit(1)
