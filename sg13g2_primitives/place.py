"""Common-centroid placement of the fingers of two devices, with a dummy at both ends of every row."""

import klayout.db as db

from sg13g2_primitives import kit

PATTERNS = ("ABBA", "ABAB", "cross")
DUMMY = "dummy"


class PlaceError(kit.KitError):
    pass


def pattern(name, counts):
    """Rows of device names for two devices, bottom row first, each row framed by dummies.

    `counts` maps the two device names to their finger counts, in the order A, B.
    ABBA repeats A B B A, and ABAB interleaves A and B over half the row and
    mirrors it. Unequal counts take a row that reads the same both ways, which
    puts every centroid at the row's centre. The cross pattern is two rows, the
    second the first with A and B exchanged.
    """
    if name not in PATTERNS:
        raise PlaceError(f"pattern must be one of {', '.join(PATTERNS)}, not {name!r}")
    if not isinstance(counts, dict) or len(counts) != 2:
        raise PlaceError(f"a pattern places exactly two devices, not {counts!r}")
    for device, count in counts.items():
        kit.net_name("device", device)
        if device == DUMMY:
            raise PlaceError(f"'{DUMMY}' is kept for the end devices of a row")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise PlaceError(f"device {device} needs a whole number of fingers, not {count!r}")
    (a, count_a), (b, count_b) = counts.items()

    if name == "cross":
        if count_a != count_b or count_a % 2:
            raise PlaceError(f"the cross pattern needs the same even finger count for both devices, "
                             f"not {a} {count_a} and {b} {count_b}")
        first = [a if index % 2 == 0 else b for index in range(count_a)]
        second = [b if device == a else a for device in first]
        rows = [first, second]
    elif name == "ABBA" and count_a == count_b and count_a % 2 == 0:
        rows = [[a, b, b, a] * (count_a // 2)]
    else:
        rows = [palindrome(name, a, count_a, b, count_b)]
    return tuple((DUMMY, *row, DUMMY) for row in rows)


def palindrome(name, a, count_a, b, count_b):
    """A row that reads the same both ways, so both centroids sit at its centre."""
    odd = [device for device, count in ((a, count_a), (b, count_b)) if count % 2]
    if len(odd) > 1:
        raise PlaceError(f"{name} cannot centre {a} {count_a} and {b} {count_b} fingers in one row: "
                         f"at most one device may have an odd count")
    half_a, half_b = count_a // 2, count_b // 2
    half = []
    placed_a = placed_b = 0
    # spread the fewer fingers evenly among the more, A first on a tie
    while placed_a < half_a or placed_b < half_b:
        behind_a = (placed_a + 1) * (half_b + 1) <= (placed_b + 1) * (half_a + 1)
        if placed_a < half_a and (behind_a or placed_b >= half_b):
            half.append(a)
            placed_a += 1
        else:
            half.append(b)
            placed_b += 1
    return half + odd[:1] + half[::-1]


def slots(rows):
    """(row, column) of every finger of each device, dummies left out."""
    result = {}
    for row_index, row in enumerate(rows):
        for column, device in enumerate(row):
            if device != DUMMY:
                result.setdefault(device, []).append((row_index, column))
    return result


def centroids(rows, pitch_x=1.0, pitch_y=1.0):
    """Centroid of each device from the centre of the pattern, in units of the pitches given."""
    check_rows(rows)
    width = max(len(row) for row in rows)
    result = {}
    for device, places in slots(rows).items():
        x = sum(column - (len(rows[row]) - 1) / 2 for row, column in places) / len(places)
        y = sum(row - (len(rows) - 1) / 2 for row, _ in places) / len(places)
        result[device] = (x * pitch_x, y * pitch_y)
    if width and not result:
        raise PlaceError("the pattern holds no device")
    return result


def check_rows(rows):
    if not rows or not all(isinstance(row, (list, tuple)) and row for row in rows):
        raise PlaceError(f"a pattern is a list of rows of device names, not {rows!r}")
    for index, row in enumerate(rows):
        if row[0] != DUMMY or row[-1] != DUMMY:
            raise PlaceError(f"row {index} does not end in a dummy at both ends: {' '.join(row)}")


def check_common_centroid(rows, tolerance=1e-9, pitch_x=1.0, pitch_y=1.0):
    """Refuse a pattern whose device centroids differ by more than `tolerance` in x or y."""
    found = centroids(rows, pitch_x, pitch_y)
    xs = [x for x, _ in found.values()]
    ys = [y for _, y in found.values()]
    if max(xs) - min(xs) > tolerance or max(ys) - min(ys) > tolerance:
        places = ", ".join(f"{device} ({x:+.3f}, {y:+.3f})" for device, (x, y) in sorted(found.items()))
        raise PlaceError(f"centroids do not coincide: {places}")
    return found


def segments(rows, device, series):
    """Series segment of each finger of `device`, by (row, column).

    A device of `series` segments in series has `series` fingers in each chain.
    When the chains come in an even number, each segment takes mirror pairs of
    fingers (first with last), so that every segment keeps the common centroid;
    otherwise fingers take the segments in turn along the rows.
    """
    places = sorted(slots(rows).get(device, []))
    if not places:
        raise PlaceError(f"the pattern has no device {device}")
    if isinstance(series, bool) or not isinstance(series, int) or series < 1:
        raise PlaceError(f"series must be a whole number of segments, not {series!r}")
    if len(places) % series:
        raise PlaceError(f"{len(places)} fingers of {device} cannot form chains of {series} in series")
    chains = len(places) // series
    if series == 1:
        return {place: 0 for place in places}
    if chains % 2 == 0:
        result = {}
        for index in range(len(places) // 2):
            segment = index % series
            result[places[index]] = segment
            result[places[-1 - index]] = segment
        return result
    return {place: index % series for index, place in enumerate(places)}


def place_row(layout, cell, row, make_device, pitch, y):
    """Instances of `make_device(name)` at every slot of one row, centred on x = 0.

    Returns, for each slot, the device and its offset in micrometres.
    """
    start = -pitch * (len(row) - 1) / 2
    placed = []
    for column, name in enumerate(row):
        device = make_device(name)
        box = device.cell.dbbox()
        dx = kit.dbu_to_um(kit.um_to_dbu(round(start + column * pitch - (box.left + box.right) / 2, 3)))
        cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(dx, y)))
        placed.append((device, dx, y))
    return placed
