"""Paths and inputs shared by the tests."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
BENCH = os.path.join(HERE, "..", "bench")
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"

if BENCH not in sys.path:
    sys.path.insert(0, BENCH)


def case(name):
    """The text of a test input in tests/cases."""
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()
