"""Parameters of library cells at the filter's sizes, as JSON for the layout and schematic: python3 -m gmc_filter.primitive_params NAME

The capacitor array takes the sizing's unit cell. The rows hold device
groups of the OTA and of the bias cell at the sizing's sizes, with the nets
and instance names of their templates (gmc_filter/templates/).
"""

import json
import sys

from gmc_filter import bias, ota


def group(name, size, d, g, s):
    return {"name": name, "w": size["w"], "l": size["l"], "fingers": size["count"] * size["series"],
            "series": size["series"], "d": d, "g": g, "s": s}


def cap_array(chosen=None):
    return {"unit": (chosen or ota.CHOSEN).unit_um}


def rows(chosen=None):
    chosen = chosen or ota.CHOSEN
    if not chosen.telescopic:
        raise ota.SizingError(f"{chosen.name} has no PMOS cascodes, and its rows are not drawn")
    sizes = chosen.sizes
    return {
        # Both sides' loads and trims, the replica load and the trim diode, each group centred on the row,
        # and the loads and trims of one side on a shared drain.
        "ota_load_row": {
            "name": "ota_load_row", "kind": "pmos",
            "groups": [group("mlp", sizes["load_main"], "yp", "vload", "vdd"),
                       group("mkp", sizes["load_trim"], "yp", "vcmfb", "vdd"),
                       group("mln", sizes["load_main"], "yn", "vload", "vdd"),
                       group("mkn", sizes["load_trim"], "yn", "vcmfb", "vdd"),
                       group("mrl", sizes["load_replica"], "yr", "vload", "vdd"),
                       group("mql", sizes["load_trim"], "yq", "vcmfb", "vdd")],
            "sections": [{"groups": ["mlp", "mkp", "mln", "mkn", "mrl", "mql"], "order": "EEABCDFFDCBAEE"}],
        },
        # Pair tails, tail diode, replica tail and CMFB tails on one gate. The two pair tails share a centroid,
        # and so do the two CMFB tails, which break the diffusion on their drains. The diode and the replica
        # stand at the ends, so that two drain lanes serve the row.
        "ota_tail_row": {
            "name": "ota_tail_row", "kind": "nmos",
            "groups": [group("mta", sizes["tail"], "sa", "itail", "vss"),
                       group("mtb", sizes["tail"], "sb", "itail", "vss"),
                       group("mtd", sizes["tail"], "itail", "itail", "vss"),
                       group("mrt", sizes["tail"], "sr", "itail", "vss"),
                       group("mqt1", sizes["cmfb_tail"], "sq1", "itail", "vss"),
                       group("mqt2", sizes["cmfb_tail"], "sq2", "itail", "vss")],
            "sections": [{"groups": ["mtd"]}, {"groups": ["mqt1", "mqt2"], "order": "ABBA"},
                         {"groups": ["mta", "mtb"], "pattern": "ABBA"}, {"groups": ["mrt"]}],
        },
        # The PMOS cascodes of both sides, of the replica and of the trim diode. Their sources are inner
        # nodes, so the row breaks its diffusion at both ends and between groups.
        "ota_cascode_row": {
            "name": "ota_cascode_row", "kind": "pmos",
            "groups": [group("mcpp", sizes["cascode_p"], "outp", "vcasp", "yp"),
                       group("mcpn", sizes["cascode_p"], "outn", "vcasp", "yn"),
                       group("mrc", sizes["cascode_replica"], "vload", "vcasp", "yr"),
                       group("mqc", sizes["cascode_trim"], "vcmfb", "vcasp", "yq")],
            "sections": [{"groups": ["mrc"]}, {"groups": ["mcpp", "mcpn"], "pattern": "ABBA"}, {"groups": ["mqc"]}],
        },
        # The bias cell's ibias reference and the followers' current sink, both six fingers in series, with the
        # reference's chain between the two chains of the sink.
        "bias_reference_row": bias_reference_row(chosen),
    }


def bias_reference_row(chosen=None):
    sizes = bias.bias_sizes(chosen)
    # the sink's chains follow the followers' current, half of them on each side of the reference
    sink = sizes["follower_sink"]["count"]
    return {
        "name": "bias_reference_row", "kind": "nmos",
        "groups": [group("mref", sizes["reference"], "ibias", "ibias", "vss"),
                   group("mbs", sizes["follower_sink"], "vbp", "ibias", "vss")],
        "sections": [{"groups": ["mref", "mbs"], "order": "B" * (sink // 2) + "A" + "B" * (sink - sink // 2)}],
    }


def params(chosen=None):
    return dict(cap_array=cap_array(chosen), **rows(chosen))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    known = params()
    if len(argv) != 1 or argv[0] not in known:
        print(f"usage: python3 -m gmc_filter.primitive_params {{{','.join(known)}}}", file=sys.stderr)
        return 2
    print(json.dumps(known[argv[0]]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
