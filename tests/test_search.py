import math

import pytest

from kanfilt import search

CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]


def linear_table(base_mhz, slope_mhz):
    # frequency = base of the trim value + slope x code, in MHz
    return search.Table([(trim, code, (base_mhz[trim] + slope_mhz * code) * 1e6)
                         for trim in range(4) for code in CODES])


def test_threshold_is_the_logic_parameter():
    value = search.threshold()
    assert 256 < value < 1024


def test_threshold_missing_or_doubled_fails(tmp_path):
    missing = tmp_path / "missing.sv"
    with pytest.raises(search.SearchError):
        search.threshold(missing)
    garbled = tmp_path / "garbled.sv"
    garbled.write_text("module kf_tune #(parameter int LIMIT = 518) ();\nendmodule\n")
    with pytest.raises(search.SearchError):
        search.threshold(garbled)
    doubled = tmp_path / "doubled.sv"
    doubled.write_text("parameter int THRESHOLD = 518,\nparameter int THRESHOLD = 600)\n")
    with pytest.raises(search.SearchError):
        search.threshold(doubled)


def test_count_is_sixteen_periods_of_the_clock():
    assert search.count(1.0e6) == 512
    assert search.count(2.0e6) == 256
    # a slow replica saturates the 12-bit counter
    assert search.count(100e3) == 4095
    assert search.count(0.0) == 4095


def test_hand_worked_search():
    # trim 10 and 01 at code 32 are fast (387 and 419 counts), trim 00 at code 32 is fast (457),
    # code 16 is slow (533), 24 fast (492), 20 slow (512), 22 slow (501 > 500), 23 fast (497)
    table = linear_table([0.80, 0.90, 1.00, 1.10], 0.01)
    result = search.search(table, limit=500)
    assert not result["err"]
    assert (result["trim"], result["code"]) == (0, 22)
    trials = [(trim, code) for trim, code, *_ in result["steps"]]
    assert trials == [(2, 32), (1, 32), (0, 32), (0, 16), (0, 24), (0, 20), (0, 22), (0, 23)]


def test_count_equal_to_threshold_is_fast():
    # 512 counts at every setting, a threshold of 512 reads every step as fast
    table = linear_table([1.0, 1.0, 1.0, 1.0], 0.0)
    assert search.search(table, limit=512)["code"] == 0
    # one count lower, every step is slow
    assert search.search(table, limit=511)["code"] == 63


def test_slow_part_ends_at_the_fastest_setting_with_err():
    table = linear_table([0.2, 0.25, 0.3, 0.35], 0.001)
    result = search.search(table, limit=518)
    assert (result["trim"], result["code"]) == (3, 63)
    assert result["err"]


def test_fast_part_ends_at_the_slowest_setting_with_err():
    table = linear_table([3.0, 3.1, 3.2, 3.3], 0.01)
    result = search.search(table, limit=518)
    assert (result["trim"], result["code"]) == (0, 0)
    assert result["err"]


def test_dead_replica_keeps_the_reset_setting_with_err():
    table = linear_table([0.0, 0.0, 0.0, 0.0], 0.0)
    result = search.search(table, limit=518)
    assert result["err"]
    assert (result["trim"], result["code"]) == (2, 32)
    assert len(result["steps"]) == 1


def test_replica_that_stops_below_a_code_reads_err():
    # running at code 32 and trim 10 only, so the second trial (trim 11) is silent
    rows = [(trim, code, 0.9e6 if (trim, code) == (2, 32) else 0.0) for trim in range(4) for code in CODES]
    result = search.search(search.Table(rows), limit=518)
    assert result["err"]
    assert len(result["steps"]) == 2


def test_table_interpolates_between_codes():
    table = linear_table([1.0, 1.1, 1.2, 1.3], 0.01)
    assert math.isclose(table(1, 12), (1.1 + 0.12) * 1e6)


def test_garbled_tables_fail():
    rows = [(trim, code, 1e6) for trim in range(4) for code in CODES]
    with pytest.raises(search.SearchError):
        search.Table(rows[:-9])
    with pytest.raises(search.SearchError):
        search.Table(rows[:-1])
    with pytest.raises(search.SearchError):
        search.Table(rows[:-1] + [(3, 63, -1.0)])
    with pytest.raises(search.SearchError):
        search.Table(rows[:-1] + [(3, 63, math.nan)])
    with pytest.raises(search.SearchError):
        search.Table(rows + [(4, 0, 1e6)])
    with pytest.raises(search.SearchError):
        search.Table([(trim, code, 1e6) for trim in range(4) for code in CODES[1:]])
