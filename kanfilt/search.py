import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "kf_tune.sv"

CLOCK_HZ = 32e6
COUNT_PERIODS = 16
FULL = 4095
SILENCE_CLOCKS = 4096
FIRST_TRIAL = 0b10_100000
STEPS = 8


class SearchError(ValueError):
    pass


def threshold(path=LOGIC):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SearchError(f"{path}: cannot read ({error.strerror})") from None
    found = re.findall(r"parameter\s+int\s+THRESHOLD\s*=\s*(\d+)\s*[,)]", text)
    if len(found) != 1:
        raise SearchError(f"{path}: expected one THRESHOLD parameter, found {len(found)}")
    return int(found[0])


def count(frequency):
    # clocks over 16 replica periods in kf_tune's 12-bit saturating counter
    if not frequency > 0:
        return FULL
    return min(FULL, math.floor(COUNT_PERIODS * CLOCK_HZ / frequency))


def silent(frequency):
    # no replica edge inside kf_tune's silence window
    return not frequency > CLOCK_HZ / SILENCE_CLOCKS


class Table:
    """Replica frequency against code for each trim value, linear between the codes."""

    def __init__(self, rows):
        self.frequency = {}
        for trim, code, frequency in rows:
            if trim not in range(4) or code not in range(64):
                raise SearchError(f"trim {trim} or code {code} out of range")
            if not math.isfinite(frequency) or frequency < 0:
                raise SearchError(f"frequency {frequency} at trim {trim}, code {code} is not a frequency")
            self.frequency.setdefault(trim, {})[code] = frequency
        if sorted(self.frequency) != [0, 1, 2, 3]:
            raise SearchError(f"table holds trim values {sorted(self.frequency)}, expected 0 to 3")
        codes = {trim: sorted(values) for trim, values in self.frequency.items()}
        if any(codes[trim] != codes[0] for trim in codes) or len(codes[0]) < 2:
            raise SearchError("every trim value needs the same two or more codes")
        if codes[0][0] != 0 or codes[0][-1] != 63:
            raise SearchError("the table must span codes 0 to 63")
        self.codes = codes[0]

    def __call__(self, trim, code):
        values = [self.frequency[trim][point] for point in self.codes]
        return float(np.interp(code, self.codes, values))


def search(table, limit=None):
    """kf_tune's decisions on a replica table: returns code, trim, err and the steps."""
    limit = threshold() if limit is None else limit
    setting = FIRST_TRIAL
    saved = FIRST_TRIAL
    mask = 1 << (STEPS - 1)
    steps = []
    for _ in range(STEPS):
        trim, code = setting >> 6, setting & 63
        frequency = table(trim, code)
        if silent(frequency):
            steps.append((trim, code, frequency, None, None))
            setting = saved
            return {"code": setting & 63, "trim": setting >> 6, "err": True, "steps": steps}
        clocks = count(frequency)
        slow = clocks > limit or clocks == FULL
        steps.append((trim, code, frequency, clocks, slow))
        setting = (setting & ~mask) | (mask if slow else 0) | (mask >> 1)
        mask >>= 1
    code = setting & 63
    return {"code": code, "trim": setting >> 6, "err": code in (0, 63), "steps": steps}
