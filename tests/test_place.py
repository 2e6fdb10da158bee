import pytest

from sg13g2_primitives import place


@pytest.mark.parametrize("name, counts", [
    ("ABBA", {"a": 2, "b": 2}),
    ("ABBA", {"a": 4, "b": 4}),
    ("ABAB", {"a": 4, "b": 4}),
    ("ABAB", {"a": 6, "b": 6}),
    ("cross", {"a": 2, "b": 2}),
    ("cross", {"a": 4, "b": 4}),
])
def test_centroids_coincide(name, counts):
    rows = place.pattern(name, counts)
    found = place.check_common_centroid(rows)
    assert found["a"] == pytest.approx(found["b"], abs=1e-9)
    for row in rows:
        assert row[0] == place.DUMMY and row[-1] == place.DUMMY
        assert place.DUMMY not in row[1:-1]
    placed = place.slots(rows)
    assert len(placed["a"]) == counts["a"] and len(placed["b"]) == counts["b"]


def test_patterns_differ():
    abba = place.pattern("ABBA", {"a": 4, "b": 4})[0][1:-1]
    abab = place.pattern("ABAB", {"a": 4, "b": 4})[0][1:-1]
    assert "".join(abba) == "abbaabba"
    assert "".join(abab) == "ababbaba"
    cross = place.pattern("cross", {"a": 2, "b": 2})
    assert [row[1:-1] for row in cross] == [("a", "b"), ("b", "a")]


@pytest.mark.parametrize("source, target", [(1, 2), (4, 6), (8, 7)])
def test_one_finger_moved_fails(source, target):
    row = list(place.pattern("ABBA", {"a": 4, "b": 4})[0])
    assert row[source] != row[target]
    row[source], row[target] = row[target], row[source]
    with pytest.raises(place.PlaceError, match="do not coincide"):
        place.check_common_centroid((tuple(row),))


def test_finger_swapped_between_rows_fails():
    first, second = (list(row) for row in place.pattern("cross", {"a": 2, "b": 2}))
    first[1], first[2] = first[2], first[1]
    with pytest.raises(place.PlaceError, match="do not coincide"):
        place.check_common_centroid((tuple(first), tuple(second)))


def test_offset_within_tolerance_passes_and_beyond_fails():
    # a one-slot offset of 1 um fails a 0.5 um tolerance and passes a 1 um one
    rows = (("dummy", "a", "b", "a", "b", "dummy"),)
    with pytest.raises(place.PlaceError):
        place.check_common_centroid(rows, tolerance=0.5, pitch_x=1.0)
    place.check_common_centroid(rows, tolerance=1.0 + 1e-9, pitch_x=1.0)


@pytest.mark.parametrize("counts", [{"a": 2, "b": 4}, {"b": 4, "a": 2}, {"a": 4, "b": 2},
                                    {"a": 1, "b": 2}, {"a": 2, "b": 1}, {"a": 2, "b": 6}])
def test_unequal_counts_in_both_orders_stay_centred(counts):
    for name in ("ABBA", "ABAB"):
        rows = place.pattern(name, counts)
        found = place.check_common_centroid(rows)
        placed = place.slots(rows)
        assert {device: len(places) for device, places in placed.items()} == counts
        assert len(found) == 2


@pytest.mark.parametrize("name, counts, message", [
    ("ABBA", {"a": 3, "b": 5}, "at most one device may have an odd count"),
    ("ABAB", {"a": 5, "b": 3}, "at most one device may have an odd count"),
    ("cross", {"a": 2, "b": 4}, "same even finger count"),
    ("cross", {"a": 4, "b": 2}, "same even finger count"),
    ("cross", {"a": 3, "b": 3}, "same even finger count"),
    ("nopattern", {"a": 2, "b": 2}, "pattern must be one of"),
    ("ABBA", {"a": 2}, "exactly two devices"),
    ("ABBA", [("a", 2), ("b", 2)], "exactly two devices"),
    ("ABBA", {"a": 0, "b": 2}, "whole number of fingers"),
    ("ABBA", {"a": "2", "b": 2}, "whole number of fingers"),
    ("ABBA", {"a": True, "b": 2}, "whole number of fingers"),
    ("ABBA", {"dummy": 2, "b": 2}, "kept for the end devices"),
    ("ABBA", {"A": 2, "b": 2}, "net name"),
])
def test_bad_patterns_are_refused(name, counts, message):
    with pytest.raises(place.kit.KitError, match=message):
        place.pattern(name, counts)


@pytest.mark.parametrize("rows", [(), ((),), (("a", "b", "b", "a"),), (("dummy", "a", "b", "b", "a"),), "abba"])
def test_garbled_rows_are_refused(rows):
    with pytest.raises(place.PlaceError):
        place.centroids(rows)


def test_rows_of_dummies_only_are_refused():
    with pytest.raises(place.PlaceError, match="no device"):
        place.centroids((("dummy", "dummy"),))


@pytest.mark.parametrize("name, fingers, series", [("cross", 4, 2), ("ABBA", 4, 2), ("ABAB", 8, 2), ("ABBA", 4, 4)])
def test_series_segments_keep_the_centroid_when_chains_are_even(name, fingers, series):
    rows = place.pattern(name, {"a": fingers, "b": fingers})
    chains = fingers // series
    for device in ("a", "b"):
        segment_of = place.segments(rows, device, series)
        assert sorted(segment_of.values()) == sorted(list(range(series)) * chains)
        if chains % 2 == 0:
            for segment in range(series):
                places = [place_ for place_, index in segment_of.items() if index == segment]
                columns = [column - (len(rows[row]) - 1) / 2 for row, column in places]
                assert sum(columns) == pytest.approx(0)


def test_one_chain_takes_segments_in_turn():
    rows = place.pattern("ABBA", {"a": 2, "b": 2})
    assert place.segments(rows, "a", 2) == {(0, 1): 0, (0, 4): 1}


@pytest.mark.parametrize("device, series, message", [("a", 3, "cannot form chains"), ("c", 1, "no device c"),
                                                     ("a", 0, "whole number"), ("a", "2", "whole number")])
def test_bad_series_is_refused(device, series, message):
    rows = place.pattern("ABBA", {"a": 4, "b": 4})
    with pytest.raises(place.PlaceError, match=message):
        place.segments(rows, device, series)
