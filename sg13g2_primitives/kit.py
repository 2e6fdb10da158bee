"""Access to the IHP SG13G2 kit: PCells, layer numbers, design rules and units.

Every conversion between metres, micrometres and database units in the
project goes through this module, so that a generator never multiplies by
1e-6 or 1000 on its own.
"""

import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU_UM = 0.001


class KitError(Exception):
    pass


# units

def um_to_dbu(value_um):
    """Micrometres to database units, refusing values off the 1 nm grid."""
    dbu = value_um / DBU_UM
    rounded = round(dbu)
    if abs(dbu - rounded) > 1e-6:
        raise KitError(f"{value_um} um is not on the {DBU_UM} um database grid")
    return int(rounded)


def dbu_to_um(value_dbu):
    return round(value_dbu * DBU_UM, 6)


def um_to_metres(value_um):
    return value_um * 1e-6


def metres_to_um(value_m):
    return round(value_m * 1e6, 9)


def um_to_spice(value_um):
    """Micrometres as a SPICE and PCell string such as '15u'."""
    text = f"{value_um:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


_SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_to_um(text):
    """A SPICE length such as '15u' or '1.5e-05' in micrometres."""
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnum]?)\s*", str(text))
    if not match:
        raise KitError(f"cannot read '{text}' as a SPICE length")
    return metres_to_um(float(match.group(1)) * _SPICE_SCALE[match.group(2)])


def positive_um(name, value):
    """A size parameter in micrometres: a finite positive number on the grid."""
    if isinstance(value, bool):
        raise KitError(f"{name} must be a number of micrometres, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise KitError(f"{name} must be a number of micrometres, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise KitError(f"{name} must be a positive number of micrometres, not {value!r}")
    um_to_dbu(number)
    return number


NET_NAME = re.compile(r"[a-z][a-z0-9_]*")


def net_name(name, value, allowed=None):
    """A net name: lower case SPICE-safe, and one of `allowed` when that is given."""
    if not isinstance(value, str) or not NET_NAME.fullmatch(value):
        raise KitError(f"{name} must be a lower-case net name, not {value!r}")
    if allowed is not None and value not in allowed:
        raise KitError(f"{name} '{value}' is not a known net (known: {', '.join(sorted(allowed))})")
    return value


# kit files

def kit_root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = os.path.join(pdk_root, kit)
    if not os.path.isdir(root):
        raise KitError(f"unknown kit '{kit}': {root} does not exist")
    return root


def klayout_path(kit=KIT):
    return os.path.join(kit_root(kit), "libs.tech", "klayout")


def _layer_properties(path):
    layers = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return layers


class Kit:
    """Layer numbers and design-rule values of one kit, read from its files."""

    def __init__(self, kit=KIT):
        tech = os.path.join(klayout_path(kit), "tech")
        layer_file = os.path.join(tech, "sg13g2.lyp")
        rule_file = os.path.join(tech, "drc", "rule_decks", "sg13g2_tech_default.json")
        for path in (layer_file, rule_file):
            if not os.path.isfile(path):
                raise KitError(f"kit '{kit}' has no {path}")
        self.name = kit
        self.layers = _layer_properties(layer_file)
        with open(rule_file) as handle:
            self.rules = json.load(handle)["drc_rules"]

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"kit '{self.name}' has no layer {key}")
        return self.layers[key]

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"kit '{self.name}' has no design rule {name}")
        return float(self.rules[name])


# PCells

def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    layout.technology_name = TECHNOLOGY
    return layout


def pcell(layout, name, **params):
    """A cell of the kit's PCell library; sizes go in as strings such as '15u'."""
    library = db.Library.library_by_name(PCELL_LIBRARY, TECHNOLOGY)
    if library is None:
        raise KitError(
            f"PCell library {PCELL_LIBRARY} is not loaded: run under 'klayout -zz -r' "
            f"with KLAYOUT_PATH={klayout_path()}")
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise KitError(f"PCell library {PCELL_LIBRARY} has no PCell '{name}'")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise KitError(f"PCell '{name}' has no parameter {', '.join(sorted(unknown))}")
    cell = layout.create_cell(name, PCELL_LIBRARY, {key: value if isinstance(value, int) else str(value) for key, value in params.items()})
    if cell is None:
        raise KitError(f"PCell '{name}' could not be made with {params}")
    return cell
