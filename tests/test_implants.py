import gdstk
import pytest

from kanfilt import implants

TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)


def draw(path, left=0.13, right=0.13, below=0.13, above=0.13, precision=5e-9, extra=()):
    # an n tap 1.0 by 0.4 um at the origin with nsdm around it by the given margins
    library = gdstk.Library("case", unit=1e-6, precision=precision)
    cell = library.new_cell("case")
    cell.add(gdstk.rectangle((0, 0), (1.0, 0.4), layer=TAP[0], datatype=TAP[1]))
    cell.add(gdstk.rectangle((-left, -below), (1.0 + right, 0.4 + above), layer=NSDM[0], datatype=NSDM[1]))
    for shape in extra:
        cell.add(shape)
    library.write_gds(path)
    return path


def test_margins_of_the_rule_pass(tmp_path):
    assert implants.enclosure_errors(draw(tmp_path / "a.gds")) == []


def test_short_left_margin_is_found_at_the_left_edge(tmp_path):
    errors = implants.enclosure_errors(draw(tmp_path / "a.gds", left=0.10))
    assert errors == [(-0.1, 0.2)]


def test_short_right_margin_is_found_at_the_right_edge(tmp_path):
    errors = implants.enclosure_errors(draw(tmp_path / "a.gds", right=0.05))
    assert errors == [(1.05, 0.2)]


def test_an_implant_ending_at_the_tap_is_found(tmp_path):
    assert implants.enclosure_errors(draw(tmp_path / "a.gds", above=0.0)) == [(0.5, 0.4)]


def test_database_unit_does_not_change_the_answer(tmp_path):
    for precision in (1e-9, 5e-9):
        path = draw(tmp_path / f"{precision}.gds", below=0.12, precision=precision)
        assert implants.enclosure_errors(path) == [(0.5, -0.12)]


def test_a_p_tap_under_psdm_is_not_held_to_nsdm(tmp_path):
    p_tap = [gdstk.rectangle((3, 0), (4, 0.4), layer=TAP[0], datatype=TAP[1]),
             gdstk.rectangle((2.9, -0.1), (4.1, 0.5), layer=PSDM[0], datatype=PSDM[1])]
    assert implants.enclosure_errors(draw(tmp_path / "a.gds", extra=p_tap)) == []


def test_missing_garbled_and_empty_layouts_fail(tmp_path):
    with pytest.raises(implants.ImplantError):
        implants.enclosure_errors(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(implants.ImplantError):
        implants.enclosure_errors(garbled)
    library = gdstk.Library("case", unit=1e-6, precision=5e-9)
    library.new_cell("case").add(gdstk.rectangle((0, 0), (1, 0.4), layer=TAP[0], datatype=TAP[1]))
    library.write_gds(tmp_path / "bare.gds")
    with pytest.raises(implants.ImplantError):
        implants.enclosure_errors(tmp_path / "bare.gds")
