# Asks the kit for one PCell by name: klayout -zz -r tests/cases/pcell_probe.py -rd name=NAME
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from sg13g2_primitives import kit  # noqa: E402

try:
    layout = kit.new_layout()
    cell = kit.pcell(layout, globals().get("name", ""), w="15u", l="15u")
    print(f"made {cell.name}")
except kit.KitError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
