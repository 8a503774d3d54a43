import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_search_decks_and_logic_share_the_threshold():
    logic = re.search(r"parameter int THRESHOLD = (\d+)", (ROOT / "rtl/kf_tune.sv").read_text())
    deck = re.search(r"^set threshold = (\d+)$", (ROOT / "tb/search.inc").read_text(), re.M)
    assert logic and deck
    assert int(logic.group(1)) == int(deck.group(1))
