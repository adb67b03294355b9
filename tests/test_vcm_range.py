# ==============================================================================
# test_vcm_range.py    Row selection of the VCM steps
# ==============================================================================

from sweeps import vcm_range

LIMITS = {"spec": [
    {"name": "f0_corners",     "figure": "channel_ac.f0_hz"},
    {"name": "f0_typical",     "figure": "channel_ac.f0_hz", "corners": ["tt"]},
    {"name": "range_600",      "figure": "ota_dc.linear_range_mvpp", "stretch": True},
    {"name": "thd",            "figure": "channel_thd.thd_pct"},
    {"name": "thd_vcm_margin", "figure": "channel_thd.thd_pct", "at": {"vcm": [0.45, 0.55]}},
    {"name": "thd_mismatch",   "figure": "channel_thd.thd_pct", "samples": 10, "corners": ["fast"]},
    {"name": "offset",         "figure": "ota_offset.vos_mv", "samples": 30, "corners": ["tt"]},
    {"name": "noise",          "figure": "channel_noise.vn_uvrms"},
    {"name": "q_top_code",     "figure": "channel_ac.q", "corners": ["slow"], "at": {"code": [31]}},
    {"name": "other",          "figure": "elsewhere.value"},
]}


def names(rows):
    return [row["name"] for row in rows]


def test_corner_runs_leave_out_rows_held_to_tt():
    rows = vcm_range.rows_of(LIMITS, vcm_range.SHORT_BENCH, every_corner=True)
    assert names(rows) == ["f0_corners", "range_600", "thd"]


def test_ends_take_every_row_of_their_benches():
    rows = vcm_range.rows_of(LIMITS, vcm_range.EVERY_BENCH, every_corner=False)
    assert names(rows) == ["f0_corners", "f0_typical", "range_600", "thd", "noise"]


def test_rows_held_to_another_corner_stay_out_of_a_tt_run():
    assert "q_top_code" not in names(vcm_range.rows_of(LIMITS, ["channel_ac"], every_corner=False))
    assert "q_top_code" in names(vcm_range.rows_of(LIMITS, ["channel_ac"], every_corner=False,
                                                   corner="slow"))
    assert "f0_typical" not in names(vcm_range.rows_of(LIMITS, ["channel_ac"], every_corner=False,
                                                       corner="slow"))


def test_benches_left_out_are_named():
    channel = {"bench": [{"name": "ota_dc"}, {"name": "trim"}, {"name": "channel_psrr"}]}
    assert vcm_range.skipped_sentence(channel) == (
        "The benches trim and channel_psrr were not run here, and their rows are not judged.")
    assert vcm_range.skipped_sentence({"bench": [{"name": "ota_dc"}]}).startswith("Every bench")


def test_sampled_rows_run_apart():
    rows = vcm_range.rows_of(LIMITS, vcm_range.OFFSET_BENCH, every_corner=False, sampled=True)
    assert names(rows) == ["offset"]
    rows = vcm_range.rows_of(LIMITS, ["channel_thd"], every_corner=False, sampled=True, corner="fast")
    assert names(rows) == ["thd_mismatch"]


def test_every_run_leaves_no_sample_behind():
    for name, level, benches, every_corner, sampled, command in vcm_range.runs():
        assert ("--samples" in command) != sampled, name
        assert f"vcm={level}" in command


def test_stretch_row_missed_does_not_close_the_window():
    rows = LIMITS["spec"][:4]
    table = {"f0_corners": {"status": "met"}, "f0_typical": {"status": "met"},
             "range_600": {"status": "missed"}, "thd": {"status": "met"}}
    assert vcm_range.held(table, rows)
    assert vcm_range.held({"thd": {"status": "met"}}, rows)
    table["thd"] = {"status": "missed"}
    assert not vcm_range.held(table, rows)


def test_nominal_lies_inside_the_ends():
    low, high = (float(level) for level in vcm_range.ENDS)
    assert low < float(vcm_range.NOMINAL) < high


def test_channel_rows_are_read():
    rows = vcm_range.rows_of(vcm_range.all_rows(), vcm_range.SHORT_BENCH, every_corner=True)
    assert names(rows) == ["f0_corners", "peak_gain", "gm_linear_range", "gm_linear_range_600",
                           "thd", "thd_output_level"]
