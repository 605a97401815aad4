#!/usr/bin/env python3
"""Fails a deck's run unless every analysis took its operating point from the start-up transient."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import deck  # noqa: E402

if __name__ == "__main__":
    try:
        count = deck.start_ups((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text())
    except ValueError as error:
        sys.exit(f"run.log: {error}")
    deck.report([("start_ups", count)])
