# ==============================================================================
# test_macro.py    known answers for the whole-macro figures
# ==============================================================================

import numpy as np
import pytest

from measure import macro
from measure.macro import MeasureError, Signals
from measure.schedule import Sequence
from synthetic_run import (CELL_RAMP, CELL_START, EDGE, VDD, WL_FALL, WRITE_CURRENT, Run,
                           short_sequence)

# word line falls through VDD/2 half an edge after it starts to fall
WL_HALF = WL_FALL + EDGE / 2


def filled(sequence):
    """The same sequence with every word already written, so each write is steady."""
    sequence.preload = {w: 0 for w in range(16)}
    return sequence


def figures(run):
    found, notes = macro.access_figures(run.sequence, Signals(run.vectors))
    return found, notes


def test_clean_run_known_answers():
    found, notes = figures(Run(filled(short_sequence())))
    assert notes == []
    # 2 reads of 16 bits, then the Q of words 0 to 14 after the fill
    assert found["bits_compared"] == 32 + 15 * 16
    assert found["bits_ok"] == found["bits_compared"]
    assert found["row_faults"] == 0
    assert found["backstop_writes"] == 0
    assert found["write_slack_ns"] == pytest.approx(WL_HALF - (CELL_START + 0.9 * CELL_RAMP),
                                                    abs=0.02)
    # 1 mA for 1 ns (plus one edge) at 3.3 V in each write cycle
    assert found["write_energy_pj"] == pytest.approx(VDD * WRITE_CURRENT * 1.0e-9 * 1e12,
                                                     rel=0.02)
    # from CLK through half supply, half an edge after the nominal edge
    assert "write_energy_first_fill_pj" not in found
    assert found["read_access_ns"] == pytest.approx(3 + 0.45 - EDGE / 2, abs=0.01)


def test_slack_picks_the_worst_write_in_either_order():
    late, later = 0.5, 1.0
    first = figures(Run(short_sequence(), slow={1: (4, later), 2: (12, late)}))[0]
    second = figures(Run(short_sequence(), slow={1: (4, late), 2: (12, later)}))[0]
    expected = WL_HALF - (CELL_START + 0.9 * (CELL_RAMP + later))
    assert first["write_slack_ns"] == pytest.approx(expected, abs=0.02)
    assert second["write_slack_ns"] == pytest.approx(expected, abs=0.02)


def test_cell_settling_after_the_word_line_gives_negative_slack():
    found = figures(Run(short_sequence(), slow={2: (13, 3.0)}))[0]
    assert found["write_slack_ns"] == pytest.approx(
        WL_HALF - (CELL_START + 0.9 * (CELL_RAMP + 3.0)), abs=0.02)
    assert found["write_slack_ns"] < 0


def test_second_row_withholds_bits():
    found, notes = figures(Run(short_sequence(), extra_row=(1, 1)))
    assert "bits_ok" not in found
    assert found["row_faults"] == 1
    assert any("word-line faults" in note for note in notes)


def test_backstop_write_withholds_slack():
    found, notes = figures(Run(short_sequence(), no_wl_end=2))
    assert found["backstop_writes"] == 1
    assert "write_slack_ns" not in found
    assert "bits_ok" in found


def test_early_bitline_release_withholds_bits():
    found, notes = figures(Run(short_sequence(), early_release=1))
    assert found["bl_release_margin_ns"] < 0
    assert "bits_ok" not in found
    clean = figures(Run(short_sequence()))[0]
    # release at 7 ns, word line below 0.7 V at about 6.08 ns
    assert clean["bl_release_margin_ns"] == pytest.approx(
        7.0 + EDGE * 0.1 - (WL_FALL + EDGE * (1 - 0.7 / VDD)), abs=0.02)


def test_wrong_read_data_counts_as_a_miss():
    run = Run(short_sequence())
    run.vectors["v(dout5)"][:] = VDD - run.vectors["v(dout5)"]
    found = figures(run)[0]
    assert found["bits_ok"] == found["bits_compared"] - 2


def test_missing_vector_and_missing_clock_fail():
    run = Run(short_sequence())
    del run.vectors["v(xdut.wwl7)"]
    with pytest.raises(MeasureError):
        figures(run)
    run = Run(short_sequence())
    run.vectors["v(clk)"][:] = 0
    with pytest.raises(MeasureError):
        figures(run)


def test_disturb_counts_each_bit_that_leaves_its_band():
    sequence = short_sequence()
    preload = {w: 0 for w in range(16)}
    held = Sequence("disturb", [c for c in sequence.cycles if c.op != "write"],
                    ramp=False, preload=preload)
    run = Run(held)
    found = macro.disturb_figures(held, Signals(run.vectors))[0]
    assert found["bits_held"] == 240
    run.vectors["v(q2_7)"][500:520] = 0.5          # 0.5 V is outside 10% of a 0
    found = macro.disturb_figures(held, Signals(run.vectors))[0]
    assert found["bits_held"] == 239


def test_retention_current_known_answer():
    sequence = Sequence("retention", [], ramp=False, stop_ns=100_000.0)
    time = np.linspace(0, 100e-6, 2001)
    current = np.where(time > 85e-6, -200e-9, -5e-6)
    found = macro.retention_figures(sequence, Signals({"time": time, "i(vmacro)": current}))[0]
    assert found["idle_current_na"] == pytest.approx(200, rel=1e-3)
    with pytest.raises(MeasureError):
        macro.retention_figures(sequence, Signals({"time": time[:1000],
                                                   "i(vmacro)": current[:1000]}))


def test_first_fill_energy_is_kept_apart():
    found = figures(Run(short_sequence()))[0]
    assert "write_energy_pj" not in found
    assert found["write_energy_first_fill_pj"] == pytest.approx(
        VDD * WRITE_CURRENT * 1.0e-9 * 1e12, rel=0.02)
