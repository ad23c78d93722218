"""Command line: python3 -m alder STEP [--cell NAME] [--src SCRIPT] [--build DIR]

Steps: gds mag drc lvs pex sim xor lef lib verilog datasheet xcheck views all grade calibrate
Every step checks the kit first (a missing or unknown kit stops with 'nokit').
A failing check exits 1 with its reasons; bad input exits 2.
"""
import argparse
import os
import sys

from alder import AlderError
from alder.kit import kit, NoKit


def main(argv=None):
    ap = argparse.ArgumentParser(prog="alder")
    ap.add_argument("step")
    ap.add_argument("--cell", default=os.environ.get("CELL", "al_maj3_1"))
    ap.add_argument("--src", help="layout script (default: the cell's reference script)")
    ap.add_argument("--build", help="build folder (default: build/<cell>)")
    ap.add_argument("--stim", help="stimulus file (default: tests/cases/<cell>.stim)")
    ap.add_argument("--lab", help="lab name, for grade (L1, ...)")
    ap.add_argument("--corner", action="append", help="corner(s) for sim/lib (default tt and ss)")
    ap.add_argument("--leakage", metavar="CORNER", help="calibrate: the kit twins' leakage from their own netlists at CORNER instead")
    a = ap.parse_args(argv)
    try:
        kit()
        from alder import steps
        fn = getattr(steps, "step_" + a.step.replace("-", "_"), None)
        if fn is None:
            raise AlderError(f"unknown step {a.step!r}; steps: {' '.join(steps.names())}")
        ok = fn(a)
    except NoKit as e:
        print(f"alder {a.step}: {e}", file=sys.stderr)
        return 3
    except AlderError as e:
        print(f"alder {a.step}: error: {e}", file=sys.stderr)
        return 2
    return 0 if ok in (None, True) else 1


if __name__ == "__main__":
    sys.exit(main())
