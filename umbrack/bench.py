"""Command bench entry point."""

import importlib
import sys

from umbrack.spice import SimulationError

BENCHES = ("osc", "pump", "dcc", "loop", "divider", "ctrl_cap", "drift", "model", "logic", "ring", "jitter", "flow", "crossing", "reference", "regulator", "supply")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m umbrack.bench {{{'|'.join(BENCHES)}}} [options]", file=sys.stderr)
        return 2
    module = importlib.import_module(f"umbrack.benches.{argv[0]}")
    try:
        return module.main(argv[1:]) or 0
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
