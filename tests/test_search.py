import pytest

from kanfilt import model, tune

CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]


# the tables are written for a threshold of 518 and scaled to the logic's, so each decision stays the same
SCALE = 518 / tune.threshold()


def linear_rows(base_mhz, slope_mhz):
    # frequency = base of the trim value + slope x code, in Hz
    return [(trim, code, (base_mhz[trim] + slope_mhz * code) * 1e6 * SCALE) for trim in range(4) for code in CODES]


def run(tmp_path, rows, corner="tt"):
    table = tmp_path / "table.txt"
    tune.write_table(table, rows, corner, "tests/test_search.py")
    return tune.search(table, corner, tmp_path / "search")


def trials(result):
    return [(step["trim"], step["code"]) for step in result["steps"]]


def test_threshold_is_the_logic_parameter():
    assert tune.threshold() == 528


def test_threshold_missing_or_doubled_fails(tmp_path):
    with pytest.raises(tune.TuneError):
        tune.threshold(tmp_path / "missing.sv")
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("module kf_tune #(parameter int LIMIT = 518) ();\nendmodule\n")
    with pytest.raises(tune.TuneError):
        tune.threshold(garbled)
    doubled = tmp_path / "doubled.sv"
    doubled.write_text("parameter int THRESHOLD = 518,\nparameter int THRESHOLD = 600)\n")
    with pytest.raises(tune.TuneError):
        tune.threshold(doubled)


def test_trim_00_counts_bit_5_in_its_own_window(tmp_path):
    # 10 and 01 at code 32 are fast (455 and 500 counts), 00 at code 32 is slow (554), 48 fast (472),
    # 40 fast (509), 36 slow (531), 38 slow (520), 39 fast (515)
    result = run(tmp_path, linear_rows([0.605, 0.705, 0.805, 0.905], 0.01))
    assert (result["trim"], result["code"], result["done"], result["err"]) == (0, 38, True, False)
    assert trials(result) == [(2, 32), (1, 32), (0, 32), (0, 48), (0, 40), (0, 36), (0, 38), (0, 39)]
    assert result["kept"] is None
    assert [step["count"] for step in result["steps"]][:3] == [pytest.approx(455 / SCALE, abs=1),
                                                               pytest.approx(500 / SCALE, abs=1),
                                                               pytest.approx(554 / SCALE, abs=1)]


def test_trim_10_keeps_bit_5_from_its_first_count(tmp_path):
    # 10 at code 32 is slow (525), 11 at code 32 fast (476), then 48, 40, 36 and 34 fast, 33 slow (520)
    result = run(tmp_path, linear_rows([0.555, 0.605, 0.655, 0.755], 0.01))
    assert (result["trim"], result["code"], result["done"], result["err"]) == (2, 33, True, False)
    assert trials(result) == [(2, 32), (3, 32), (2, 48), (2, 40), (2, 36), (2, 34), (2, 33)]
    assert result["kept"] == 2


def test_slow_part_rails_with_err(tmp_path):
    result = run(tmp_path, linear_rows([0.2, 0.2, 0.2, 0.2], 0.0), corner="ss_cold")
    assert (result["trim"], result["code"], result["done"], result["err"]) == (3, 63, False, True)


def test_dead_replica_keeps_the_reset_setting_with_err(tmp_path):
    result = run(tmp_path, linear_rows([0.0, 0.0, 0.0, 0.0], 0.0))
    assert (result["trim"], result["code"], result["err"]) == (2, 32, True)
    assert result["steps"] == []


def test_unknown_corner_fails(tmp_path):
    table = tmp_path / "table.txt"
    tune.write_table(table, linear_rows([0.6, 0.7, 0.8, 0.9], 0.01), "tt", "tests/test_search.py")
    with pytest.raises(tune.TuneError, match="no corner nokit"):
        tune.search(table, "nokit", tmp_path / "search")


def test_model_search_refuses_err(tmp_path):
    rows = linear_rows([0.2, 0.2, 0.2, 0.2], 0.0)
    with pytest.raises(model.ModelError):
        model.rtl_search(tmp_path, rows, "tt")
    assert model.rtl_search(tmp_path, linear_rows([0.555, 0.605, 0.655, 0.755], 0.01), "tt") == (33, 2)


def test_missing_source_fails(tmp_path):
    table = tmp_path / "table.txt"
    tune.write_table(table, linear_rows([0.6, 0.7, 0.8, 0.9], 0.01), "tt", "tests/test_search.py")
    with pytest.raises(tune.TuneError, match="iverilog"):
        tune.search(table, "tt", tmp_path / "search", rtl=tmp_path)


OUTPUT = """search on table.txt, corner tt, threshold 518
search step 0 trim 2 code 32 count 545 at 49.391 us
search step 1 trim 3 code 32 count 483 at 72.078 us
search bit 5 kept from the count of trim 2 at code 32
search step 2 trim 2 code 48 count 425 at 92.078 us
search step 3 trim 2 code 40 count 478 at 114.453 us
search step 4 trim 2 code 36 count 509 at 138.297 us
search step 5 trim 2 code 34 count 527 at 162.984 us
search step 6 trim 2 code 35 count 518 at 187.266 us
search ended at 187.267 us with code 34 trim 2 done 1 err 0
"""


def test_read_a_known_search():
    result = tune.read(OUTPUT)
    assert (result["code"], result["trim"], result["done"], result["err"], result["kept"]) == (34, 2, True, False, 2)
    assert result["time_us"] == pytest.approx(187.267)
    assert [step["count"] for step in result["steps"]] == [545, 483, 425, 478, 509, 527, 518]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("search ended", "search stopped"),
    lambda text: text + "search ended at 190.0 us with code 34 trim 2 done 1 err 0\n",
    lambda text: text.replace("search step 3 ", "search step 4 "),
    lambda text: text.replace("count 509", "count x509"),
    lambda text: text.replace("search bit 5 kept from the count of trim 2 at code 32\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if "step 6" not in line),
    lambda text: "",
])
def test_garbled_search_output_fails(change):
    with pytest.raises(tune.TuneError):
        tune.read(change(OUTPUT))
