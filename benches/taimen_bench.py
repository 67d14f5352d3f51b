#!/usr/bin/env python3
"""Command benches of the whole macro: python3 benches/taimen_bench.py BENCH [options]."""

import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

BENCHES = {
    "loop": "taimen.loop_bench",
    "model": "taimen.model_bench",
    "noise": "taimen.noise_bench",
    "dco_start": "taimen.dco_start",
}


def main(argv):
    if not argv or argv[0] not in BENCHES:
        print(f"usage: taimen_bench.py {{{','.join(BENCHES)}}} [options]", file=sys.stderr)
        return 2
    return importlib.import_module(BENCHES[argv[0]]).main(argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
