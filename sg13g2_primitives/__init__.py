"""Layout primitives for IHP SG13G2, drawn from the kit's SG13_dev PCells."""

CELLS = ("guard_ring", "cap_array", "diff_pair", "cascode_mirror", "row")
