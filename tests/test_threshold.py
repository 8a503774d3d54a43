import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_search_takes_the_threshold_of_the_logic():
    logic = (ROOT / "rtl/kf_tune.sv").read_text()
    assert len(re.findall(r"parameter int THRESHOLD = \d+", logic)) == 1

    # the filter bench builds the wrapper around kf_tune as it stands, with no override
    wrapper = (ROOT / "rtl/kf_tune_cosim.sv").read_text()
    assert re.search(r"^\s*kf_tune tune \(", wrapper, re.M)
    assert "THRESHOLD" not in wrapper
    deck = (ROOT / "tb/filter.sp").read_text()
    assert "$ROOT/rtl/kf_tune_cosim.sv $ROOT/rtl/kf_tune.sv" in deck

    # no deck keeps a copy of its own
    for bench in sorted((ROOT / "tb").iterdir()):
        assert "threshold" not in bench.read_text().lower(), bench.name
