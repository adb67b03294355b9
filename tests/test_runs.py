# ==============================================================================
# test_runs.py    Channel decks of the command benches
# ==============================================================================

import pytest

from ciegm import runs


def test_deck_takes_the_cells_after_its_options_and_the_code():
    deck = runs.channel_deck("/kit/header.spice", "/run/cells.spice", 23)
    lines = deck.splitlines()
    option = next(k for k, line in enumerate(lines) if line.startswith(".option num_threads=1"))
    assert lines[option + 1:option + 3] == [".include /kit/header.spice", ".include /run/cells.spice"]
    assert ".param code=23" in lines
    assert not any(f"circuits/{leaf}.spice" in deck for leaf in runs.LEAVES)
    assert "$ROOT" not in deck


def test_deck_without_its_option_line_fails(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    text = (runs.ROOT / "benches/channel_ac.sp").read_text()
    (tmp_path / "benches/channel_ac.sp").write_text(text.replace(".option num_threads=1", ".option"))
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    with pytest.raises(runs.RunError, match="option"):
        runs.channel_deck("/h", "/c", 5)
