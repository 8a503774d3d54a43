import math

import numpy as np
import pytest
import scipy.signal as filters

from kanfilt import retune
from kanfilt.measure import MeasureError


def response(corner):
    frequency = 10 ** (4 + np.arange(3 * 40 + 9) / 40)
    numerator, denominator = filters.butter(3, 2 * math.pi * corner, analog=True)
    gain = filters.freqs(numerator, denominator, 2 * math.pi * frequency)[1]
    return frequency, gain


def write_ac(path, corner):
    frequency, gain = response(corner)
    path.write_text("".join(f" {f:.8e} {g.real:.8e} {g.imag:.8e}\n" for f, g in zip(frequency, gain)))


# a retune from code 39 at 0.95 MHz that steps up twice and ends one code up at 1.01 MHz
RETUNE_LOG = """retune from code 39 trim 1 held
retune step 0 trim 1 code 39 count 551 at 48.100 us
retune step 1 trim 1 code 40 count 530 at 72.300 us
retune step 2 trim 1 code 41 count 510 at 96.500 us
retune ended at 96.600 us with code 40 trim 1 done 1 err 0
"""
RETUNE_SETTINGS = "held 39 1\nended 40 1\nafter 40 1\n"


def retune_folder(folder, log=RETUNE_LOG, settings=RETUNE_SETTINGS, end="1 0 9.66e+01", temperature="70"):
    (folder / "run.log").write_text("Circuit: kanfilt\n" + log + "stopped\n")
    (folder / "retune_settings.txt").write_text(settings)
    (folder / "retune_end.txt").write_text(end + "\n")
    (folder / "retune_temperature.txt").write_text(temperature + "\n")
    write_ac(folder / "held_ac.txt", 0.95e6)
    write_ac(folder / "after_ac.txt", 1.01e6)
    return folder


def test_retune_figures(tmp_path):
    part = retune.measure(retune_folder(tmp_path))
    assert (part.kind, part.held, part.code, part.trim, part.done, part.err) == ("retune", (39, 1), 40, 1, True, False)
    assert [window[2] for window in part.windows] == [39, 40, 41]
    assert part.held_hz == pytest.approx(0.95e6, rel=1e-4)
    assert part.after_hz == pytest.approx(1.01e6, rel=1e-4)
    values = retune.figures(part)
    assert values["time_us"] == pytest.approx(96.6)
    assert (values["windows"], values["temperature_c"]) == (3, 70)
    line = retune.describe("tt_70", "retune", part).split()
    assert line[:6] == ["tt_70", "70", "retune", "39/01", "0.9500", "(-5.0"]
    assert line[7:14] == ["3", "96.6", "done", "40/01", "1.0100", "(+1.0", "%)"]
    assert line[14:] == ["39:551", "40:530", "41:510"]


def test_search_with_err_has_no_cutoff(tmp_path):
    log = ("search step 0 trim 2 code 32 count 700 at 40.000 us\n"
           "search ended at 41.000 us with code 32 trim 2 done 0 err 1\n")
    folder = retune_folder(tmp_path, log, "held none none\nended 32 2\nafter none none\n", "0 1 41")
    (folder / "held_ac.txt").unlink()
    (folder / "after_ac.txt").unlink()
    part = retune.measure(folder)
    assert (part.kind, part.held, part.after_hz, part.err) == ("search", None, None, True)
    assert "after_mhz" not in retune.figures(part)


@pytest.mark.parametrize(
    "change, message",
    [
        (dict(end="0 1 9.66e+01"), "circuit read"),
        (dict(settings="held 39 1\nended 41 1\nafter 41 1\n"), "circuit read"),
        (dict(settings="held 39 2\nended 40 1\nafter 40 1\n"), "another trim"),
        (dict(settings="held 39 1\nended 40 1\nafter 39 1\n"), "response ran at"),
        (dict(settings="held none none\nended 40 1\nafter 40 1\n"), "held setting"),
        (dict(settings="held 39 1\nafter 40 1\nended 40 1\n"), "expected held, ended and after"),
        (dict(settings="held 39 1\nended 40 x\nafter 40 1\n"), "not a new held"),
        (dict(log=RETUNE_LOG.replace("step 2", "step 3")), "follows 2 windows"),
        (dict(log=RETUNE_LOG.replace("done 1 err 0", "done 1 err 1")), "both"),
        (dict(log=RETUNE_LOG + RETUNE_LOG.splitlines()[-1] + "\n"), "2 end lines"),
        (dict(log=RETUNE_LOG.replace("retune ended", "search ended")), "another kind"),
        (dict(end="1 0"), "found 2 fields"),
        (dict(temperature="seventy"), "not a number"),
    ],
)
def test_garbled_run_fails(tmp_path, change, message):
    with pytest.raises(MeasureError, match=message):
        retune.measure(retune_folder(tmp_path, **change))


@pytest.mark.parametrize("name", ["run.log", "retune_settings.txt", "retune_end.txt", "retune_temperature.txt",
                                  "held_ac.txt", "after_ac.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = retune_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match=name.split(".")[0]):
        retune.measure(folder)


def test_plan_names_each_corner_at_its_temperature():
    for corner, (near, far) in retune.PLAN.items():
        own = retune.TEMPERATURES[corner]
        assert abs(retune.TEMPERATURES[near] - own) == 20
        assert retune.TEMPERATURES[far] == (0 if own == 70 else 70)
