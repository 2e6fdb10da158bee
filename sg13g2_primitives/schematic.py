"""Write the reference schematic of one primitive: python3 -m sg13g2_primitives.schematic NAME [JSON] > FILE.

The netlist is rendered from the same parameters as the layout, never from its shapes.
"""

import importlib
import json
import sys

from sg13g2_primitives import CELLS, kit


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in CELLS:
        print(f"usage: python3 -m sg13g2_primitives.schematic {{{','.join(CELLS)}}} [JSON]", file=sys.stderr)
        return 2
    try:
        params = json.loads(argv[1]) if len(argv) == 2 else {}
        module = importlib.import_module(f"sg13g2_primitives.{argv[0]}")
        sys.stdout.write(module.schematic(**module.check(params)))
    except (kit.KitError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
