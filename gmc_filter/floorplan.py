"""Floorplan frame of the filter: outlines, pin edges, metals and area budgets of its cells."""

# Four of the five OTAs sit under the capacitor array, whose Metal5 sheet covers them,
# so every OTA keeps to Metal1 to Metal3 and carries a Metal5 vss cover of its own outline.
OTA_OUTLINE_UM = (60.0, 60.0)
OTA_METALS = ("Metal1", "Metal2", "Metal3")
OTA_COVER = "Metal5"
OTA_PIN_EDGES = {"top": "inputs", "bottom": "outputs"}
OTAS_UNDER_ARRAY = 4
ARRAY_CHANNEL_UM = 9.0

# block wiring runs in Metal4, under the sheet, and the nodes leave the array at its edge
BLOCK_WIRING = "Metal4"
STRIP_HEIGHT_UM = 80.0
WIRING_RING_UM = 3.0

# device rows keep Metal3 and Metal4 free for the cell above them
ROW_METALS = ("Metal1", "Metal2")

AREA_BUDGET_UM2 = {"ota": 3600.0, "ota_bias": 4000.0, "out_buffer": 3000.0, "gmc_filter": 36000.0}
AREA_LIMIT_UM2 = 40000.0


def otas_fit_under(hole_width_um, hole_height_um):
    """Whether two by two OTAs and the channel between them fit inside the array's ring."""
    width, height = OTA_OUTLINE_UM
    return 2 * width + ARRAY_CHANNEL_UM <= hole_width_um and 2 * height + ARRAY_CHANNEL_UM <= hole_height_um


def block_estimate_um2(array_width_um, array_height_um):
    """The block with the array over four OTAs and the strip of the fifth OTA, bias cell and buffer below it."""
    return (array_width_um + 2 * WIRING_RING_UM) * (array_height_um + STRIP_HEIGHT_UM + 2 * WIRING_RING_UM)
