import re

import pytest

from rfmeas import timing
from rfmeas.sequence import FIRST_EDGE, PERIOD


def moving_times(deck, pin):
    line = next(line for line in deck.splitlines() if line.startswith(f"vs_{pin} "))
    return re.findall(r"\{([^}]*move[^}]*)\}", line)


def test_every_case_checks_bits_and_moves_its_pins_once():
    for case in timing.CASES.values():
        deck = timing.deck(case)
        assert timing.checks(case), case.name
        for pin in case.pins:
            assert len(moving_times(deck, pin)) == 2, (case.name, pin)


def test_setup_edge_comes_before_and_hold_edge_after_the_capture_edge():
    setup = timing.deck(timing.CASES["b_addr_setup"])
    hold = timing.deck(timing.CASES["b_addr_hold"])
    edge = f"({FIRST_EDGE + PERIOD:.4e})"
    assert moving_times(setup, "b_addr0")[0] == f"{edge} - move"
    assert moving_times(hold, "b_addr0")[0] == f"{edge} + move"


def test_write_address_cases_preload_both_rows_alike():
    case = timing.CASES["a_addr_write_setup"]
    words = case.words()
    assert words[timing.WORD] == words[timing.OTHER]
    # the new word must differ from the old one in every bit, or a stray write would not show
    written = case.cycles[1].a_data
    assert all(new != old for new, old in zip(written, words[timing.OTHER]))


def test_clock_low_moves_every_later_edge():
    deck = timing.deck(timing.CASES["clock_low"])
    assert f"({FIRST_EDGE:.4e} + 1*({PERIOD / 2:.4e} + move))" in deck


def test_table_reads_results_in_both_orders(tmp_path):
    first = tmp_path / "first.log"
    first.write_text("b_addr_setup tt: supply=1.2, setup_ns=-0.113\nclock_low ss: supply=1.08, low_ns=0.9\n")
    second = tmp_path / "second.log"
    second.write_text("clock_low ss: supply=1.08, low_ns=0.9\nb_addr_setup tt: supply=1.2, setup_ns=-0.113\n")
    for logs in ([first], [second]):
        text = timing.table(logs)
        assert "- -0.113" in text and "- 0.9" in text
        assert text.index("b_addr_setup") < text.index("clock_low")


def test_table_of_a_log_without_results_fails(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text("SIGNOFF ERROR: nothing ran\n")
    with pytest.raises(SystemExit):
        timing.table([garbled])
    with pytest.raises(FileNotFoundError):
        timing.table([tmp_path / "missing.log"])


def test_a_search_that_never_failed_is_a_bound(tmp_path):
    log = tmp_path / "bound.log"
    log.write_text("clock_low tt: supply=1.2, low_ns=0.24375, bound=1\nclock_high tt: high_ns=0.8, bound=0\n")
    text = timing.table([log])
    assert "- below 0.24375" in text
    assert "- 0.8" in text and "below 0.8" not in text
