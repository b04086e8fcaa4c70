"""Puts the project's root on the import path, so that `pytest tests` finds the rct package as
`python3 -m pytest tests` does from the root."""

import sys
from pathlib import Path

ROOT = str(Path(__file__).resolve().parents[1])
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
