"""Draw one primitive into a GDS file: klayout -zz -r sg13g2_primitives/build.py -rd cell=NAME -rd out=FILE [-rd params=JSON]."""

import importlib
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sg13g2_primitives import CELLS, kit  # noqa: E402


def build(cell_name, out, params_text):
    if cell_name not in CELLS:
        raise kit.KitError(f"unknown cell '{cell_name}' (known: {', '.join(CELLS)})")
    try:
        params = json.loads(params_text) if params_text else {}
    except json.JSONDecodeError as error:
        raise kit.KitError(f"parameters are not JSON: {error}") from None
    if not isinstance(params, dict):
        raise kit.KitError("parameters must be a JSON object")
    module = importlib.import_module(f"sg13g2_primitives.{cell_name}")
    params = module.check(params)

    layout = kit.new_layout()
    top = module.draw(layout, **params)
    for line in getattr(top, "report", []):
        print(line)

    # write beside the target first, so a failed run leaves no GDS behind
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    partial = out + ".partial"
    options = kit.db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(partial, options)
    os.replace(partial, out)
    print(f"wrote {out} ({top.name})")


if __name__ == "__main__":
    try:
        build(globals().get("cell", ""), globals().get("out", ""), globals().get("params", ""))
    except kit.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
