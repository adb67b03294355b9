# ==============================================================================
# test_layout.py    Matching figures and placement of the drawn core
# ==============================================================================

import math
from pathlib import Path

import pytest

from layout import channel, core

ROOT = Path(__file__).resolve().parents[1]

WELL = (0.0, 0.0, 100.0, 50.0)


# ------------------------------------------------------------------------------
# Centroid
# ------------------------------------------------------------------------------

def test_centroid_weights_by_gate_area():
    units = [((0.0, 0.0, 2.0, 2.0), 1.0), ((10.0, 4.0, 12.0, 6.0), 3.0)]
    assert core.centroid(units) == pytest.approx((8.5, 4.0))
    assert core.centroid(units[::-1]) == pytest.approx((8.5, 4.0))


def test_centroid_of_nothing_fails():
    with pytest.raises(ValueError):
        core.centroid([])
    with pytest.raises(ValueError):
        core.centroid([((0.0, 0.0, 1.0, 1.0), 0.0)])


# ------------------------------------------------------------------------------
# Distance to the n-well edge
# ------------------------------------------------------------------------------

def test_inside_takes_the_nearest_edge():
    assert core.well_distance((3.0, 20.0, 13.0, 21.0), WELL) == pytest.approx(3.0)
    assert core.well_distance((40.0, 44.0, 50.0, 45.0), WELL) == pytest.approx(5.0)
    assert core.well_distance((80.0, 2.0, 93.0, 3.0), WELL) == pytest.approx(2.0)


def test_outside_below_and_across_a_corner():
    assert core.well_distance((10.0, -8.0, 40.0, -1.63), WELL) == pytest.approx(1.63)
    assert core.well_distance((-7.0, -9.0, -3.0, -4.0), WELL) == pytest.approx(5.0)


def test_diffusion_across_the_edge_fails():
    with pytest.raises(ValueError):
        core.well_distance((-1.0, 10.0, 5.0, 11.0), WELL)


def test_a_unit_in_an_island_sees_its_own_edge():
    island = (0.0, 52.0, 30.0, 60.0)
    inside = (10.0, 54.0, 20.0, 55.0)
    assert core.own_well_distance(inside, [WELL, island]) == pytest.approx(2.0)
    assert core.own_well_distance((10.0, 51.2, 20.0, 51.4), [WELL, island]) == \
        pytest.approx(0.6)


# ------------------------------------------------------------------------------
# Matching table
# ------------------------------------------------------------------------------

def test_pair_distance_and_nearest_unit():
    placed = {"ma": [((10.0, 10.0, 20.0, 11.0), 1.0), ((30.0, 10.0, 40.0, 11.0), 1.0)],
              "mb": [((20.0, 14.0, 30.0, 15.0), 1.0)],
              "mc": [((60.0, 2.5, 70.0, 3.5), 1.0)]}
    (label, distance, nearest), = core.matching(placed, [(("ma",), ("mb",))], [WELL])
    assert label == "ma/mb"
    assert distance == pytest.approx(4.0)
    assert nearest == pytest.approx(10.0)
    (_, distance, nearest), = core.matching(placed, [(("mc",), ("ma",))], [WELL])
    assert distance == pytest.approx(math.hypot(40.0, 7.5))
    assert nearest == pytest.approx(2.5)
    (_, _, nearest), = core.matching(placed, [(("ma",), ("mc",))], [WELL])
    assert nearest == pytest.approx(2.5)


def test_pair_with_an_undrawn_half_fails():
    placed = {"ma": [((10.0, 10.0, 20.0, 11.0), 1.0)]}
    with pytest.raises(ValueError, match="mb"):
        core.matching(placed, [(("ma",), ("mb",))], [WELL])


# ------------------------------------------------------------------------------
# Tracks and placement
# ------------------------------------------------------------------------------

def test_lanes_share_only_spans_apart():
    spans = {"a": (0.0, 5.0), "b": (5.5, 9.0), "c": (4.0, 6.0), "d": (5.2, math.inf)}
    chosen = core.lanes(spans, 0.5)
    assert chosen["a"] == chosen["b"]
    assert len({chosen["a"], chosen["c"], chosen["d"]}) == 3


@pytest.mark.parametrize("counts, rows, columns", [
    ((7, 7, 7, 7), 10, 3), ((7, 7, 7, 5), 9, 3), ((7, 7, 7, 6), 9, 3), ((7, 7, 7, 4), 9, 3),
    ((7, 7), 3, 5), ((7, 5), 3, 5)])
def test_spread_gives_one_centroid(counts, rows, columns):
    labels = core.spread(list(counts), rows, columns, 6.0)
    assert [labels.count(group) for group in range(len(counts))] == list(counts)
    slots = [(column, row) for row in range(rows) for column in range(columns)]
    centres = [core.centroid([((x, y, x, y), 1.0) for (x, y), label in zip(slots, labels)
                              if label == group]) for group in range(len(counts))]
    for centre in centres[1:]:
        assert centre == pytest.approx(centres[0], abs=1e-9)


def test_spread_refuses_too_many_units():
    with pytest.raises(ValueError):
        core.spread([7, 7], 2, 5, 6.0)


def test_units_of_unequal_length_keep_the_pitch_of_their_slots():
    strip = core.Strip(core.cells.PFET, 0.76, 19.09, 1, "a", "b", "g")
    longer = strip._replace(length=19.21, left="c", right="d")
    drawn = core.row([strip, longer, strip], slot=longer.span)
    centres = [x + unit.span / 2 for unit, x in zip(drawn.strips, drawn.places)]
    assert centres[1] - centres[0] == pytest.approx(centres[2] - centres[1], abs=0.006)
    assert drawn.width == pytest.approx(3 * longer.span + 2 * core.STRIP_SPACE)


@pytest.mark.parametrize("name", ["ota", "ota_f0"])
def test_drawn_mirrors_share_centroids_away_from_the_well(name, tmp_path, monkeypatch):
    monkeypatch.setattr(core, "OUT", tmp_path)
    table = core.draw_cell(name, core.cells.CELLS[name]).table
    figures = {label: (distance, nearest) for label, distance, nearest in table}
    assert set(figures) == {"/".join(" ".join(half) for half in pair) for pair in core.OTA_PAIRS}
    for pair in ("mda/mdb", "mda/mno", "mdb/mnc", "mpd/mpo", "m1a/m1b", "m2a/m2b"):
        assert figures[pair][0] < 0.01, pair
    for pair in ("mda/mdb", "mda/mno", "mdb/mnc", "mpd/mpo"):
        assert figures[pair][1] > 5.0, pair


def test_input_units_sit_in_islands_apart_from_the_supply_well(tmp_path, monkeypatch):
    import klayout.db as db
    monkeypatch.setattr(core, "OUT", tmp_path)
    core.draw_cell("ota", core.cells.CELLS["ota"])
    layout = db.Layout()
    layout.read(str(tmp_path / "ota.gds"))
    wells = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(64, 20))).merged()
    assert wells.count() == 1 + 8
    assert not wells.space_check(round(core.WELL_SPACE * 1000) - 1).count()


# ------------------------------------------------------------------------------
# Buffer, intcap and the channel macro
# ------------------------------------------------------------------------------

def test_intcap_drawing_counts_its_netlist():
    text = (ROOT / "circuits/intcap.spice").read_text()
    units = [line for line in text.splitlines() if "cap_mim_m3_1" in line]
    segments = [line for line in text.splitlines() if "res_high_po" in line]
    assert len(units) == core.MIM_UNITS
    assert all(f"w={core.MIM_SIDE:g} l={core.MIM_SIDE:g}" in line for line in units)
    assert len(segments) == core.RES_SEGMENTS
    assert all(f"w={core.RES_WIDTH:g} l={core.RES_LENGTH:g}" in line for line in segments)


def test_intcap_ports_leave_on_opposite_sides(tmp_path, monkeypatch):
    monkeypatch.setattr(core, "OUT", tmp_path)
    drawn = core.draw_intcap()
    assert drawn.pins["top"].side == 1 and drawn.pins["vss"].side == -1
    assert (tmp_path / "intcap.gds").is_file()


def test_follower_sits_in_a_well_of_its_own(tmp_path, monkeypatch):
    import klayout.db as db
    monkeypatch.setattr(core, "OUT", tmp_path)
    core.draw_cell("buffer", core.cells.CELLS["buffer"])
    layout = db.Layout()
    layout.read(str(tmp_path / "buffer.gds"))
    wells = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(64, 20))).merged()
    assert wells.count() == 2
    lvt = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(125, 44)))
    lower = min(wells.each(), key=lambda polygon: polygon.bbox().bottom)
    assert lvt.inside(db.Region(lower)).count() == lvt.count() == 1


def test_channel_nets_have_their_trunks():
    nets = {net for pins in channel.NETS.values() for net in pins.values()}
    trunks = {net for column in channel.CHANNELS for net in column}
    assert nets == trunks
    for bars in channel.BARS.values():
        for net in bars:
            assert sum(net in column for column in channel.CHANNELS) > 1, net
    assert set(channel.PORTS) | set(channel.PROBES) == nets
