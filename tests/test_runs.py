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


def test_bank_deck_takes_every_leaf_of_the_bank():
    deck = runs.bank_deck("/kit/header.spice", "/run/cells.spice", 9)
    assert ".param code=9" in deck.splitlines()
    assert not any(f"circuits/{leaf}.spice" in deck for leaf in runs.BANK_LEAVES)
    # the levels above the leaves stay
    for level in ("biquad", "biquad_ch1", "biquad_ch2", "bank"):
        assert f"circuits/{level}.spice" in deck


def write_bank(path, shift=1.0, columns=6):
    import numpy as np
    f = 20.0 * 10 ** (np.arange(601) / 200)
    rows = []
    for k, value in enumerate(f):
        outputs = []
        for f0 in (618.0, 309.0, 154.5):
            w, w0 = value, f0
            outputs += [value * (shift if outputs else 1.0),
                        (w0 / 1.4) * w / ((w0**2 - w**2) ** 2 + (w0 / 1.4 * w) ** 2) ** 0.5]
        rows.append(" ".join(f"{x:.8e}" for x in outputs[:columns]))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_bank_record_gives_each_channel_in_order(tmp_path):
    figures, ratios = runs.bank(write_bank(tmp_path / "bank_ac.txt"))
    assert [result["f0_hz"] for result in figures] == pytest.approx([618.0, 309.0, 154.5], rel=0.002)
    assert ratios == pytest.approx([2.0, 2.0], rel=0.003)


@pytest.mark.parametrize("shift, columns", [(1.01, 6), (1.0, 4)])
def test_garbled_bank_record_fails(tmp_path, shift, columns):
    with pytest.raises(runs.RunError):
        runs.bank(write_bank(tmp_path / "bank_ac.txt", shift, columns))


def test_missing_bank_record_fails(tmp_path):
    with pytest.raises(runs.RunError):
        runs.bank(tmp_path / "bank_ac.txt")


def test_schematic_cells_are_written_as_they_are(tmp_path):
    netlist = ".subckt intcap top vss\nC1 top vss 28p\n.ends intcap\n"
    (tmp_path / "cells.spice").write_text(netlist)
    settings = {"SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    cells, removed = runs.corner_cells(settings, "cells_once.spice")
    assert cells == tmp_path / "cells_once.spice"
    assert cells.read_text() == netlist and removed == 0.0


def deck_code(deck):
    return int(next(line for line in deck.splitlines() if line.startswith(".param code=")).split("=")[1])


def test_channel_search_keeps_the_figures_of_every_code(tmp_path, monkeypatch):
    settings = {"SIGNOFF_HEADER": "/kit/header.spice", "SIGNOFF_DIR": str(tmp_path)}
    decks = []
    monkeypatch.setattr(runs, "ngspice", lambda directory, name, deck: decks.append((name, deck)))
    monkeypatch.setattr(runs, "bandpass", lambda path: {"f0_hz": 400.0 * 1.03 ** deck_code(decks[-1][1]),
                                                        "q": 1.4})
    tuned, figures = runs.channel_search(settings, tmp_path / "cells.spice", 618.0)
    assert tuned.code == 15
    assert sorted(figures) == sorted(tuned.table)
    assert sorted(name for name, _ in decks) == sorted(f"trim_{code}" for code in tuned.table)
    assert figures[15] == {"f0_hz": pytest.approx(623.19, abs=0.01), "q": 1.4}

