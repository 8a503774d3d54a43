import math
import re

import pytest

from kanfilt import kit

BENCH = kit.ROOT / "tb/core.sp"


def stand_in(cutoff_hz, gain):
    # one pole of known cutoff behind a differential gain, in the core's ports
    resistance = 1e3
    capacitance = 1 / (2 * math.pi * resistance * cutoff_hz)
    return f""".subckt kf_core vdd rail vss trim0 trim1 inp inn outp outn
edrive drive vss inp inn {gain}
rpole drive pole {resistance}
cpole pole vss {capacitance}
eplus outp vss pole vss 0.5
eminus outn vss pole vss -0.5
.ends kf_core
"""


def run(tmp_path, cutoff_hz, gain):
    lines = BENCH.read_text().splitlines()
    deck = "\n".join([lines[0], ".param vdd=1.8 rail=1.2 trim0=0 trim1=0", stand_in(cutoff_hz, gain)]
                     + lines[1:]) + "\n"
    folder = tmp_path / f"bench_{cutoff_hz:.0f}_{gain}"
    try:
        output = kit.run(deck, folder, timeout=120)
    except RuntimeError as error:
        return None, str(error)
    figures = dict(re.findall(r"^(gain_db|f3db_mhz)\s*=\s*(\S+)", output, re.M))
    return {name: float(value) for name, value in figures.items()}, output


def test_known_cutoff_and_gain(tmp_path):
    figures, output = run(tmp_path, 1.0e6, 2.0)
    assert figures is not None, output
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert figures["f3db_mhz"] == pytest.approx(1.0, rel=1e-3)


def test_cutoff_under_the_rows_limits(tmp_path):
    figures, output = run(tmp_path, 0.96e6, 1.0)
    assert figures is not None, output
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["f3db_mhz"] == pytest.approx(0.96, rel=1e-3)


def test_cutoff_far_below_the_rows_limits(tmp_path):
    figures, output = run(tmp_path, 0.5e6, 1.0)
    assert figures is not None, output
    assert figures["f3db_mhz"] == pytest.approx(0.5, rel=1e-3)


def test_cutoff_above_the_sweep_fails(tmp_path):
    figures, output = run(tmp_path, 2.0e6, 1.0)
    assert figures is None or "f3db_mhz" not in figures, output
    assert "above the sweep" in output
