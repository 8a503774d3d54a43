import re
import shutil
import subprocess
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parent.parent / "rtl"
SCRIPT = RTL / "run_bench.sh"
CASES = [
    "reset",
    "right",
    "clock_gate",
    "start_rule",
    "slow",
    "dead",
    "fast",
    "sleep",
    "saturating",
    "timeout",
    "known",
]


def run_bench(rtl):
    return subprocess.run(
        ["bash", str(SCRIPT), str(rtl)],
        capture_output=True,
        text=True,
        timeout=600,
    )


def failure_count(stdout):
    counts = re.findall(r"^failures = (\d+)$", stdout, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError(f"expected one failures line, found {len(counts)}")
    return int(counts[0])


def verdicts(stdout):
    return re.findall(r"^(PASS|FAIL) (\w+)", stdout, re.MULTILINE)


def copy_sources(directory):
    for source in RTL.glob("*.sv"):
        shutil.copy(source, directory)


def plant(path, old, new, reason):
    text = path.read_text()
    assert old in text
    path.write_text(f"// deliberate test bug: {reason}\n" + text.replace(old, new, 1))


@pytest.fixture(scope="module")
def bench():
    return run_bench(RTL)


def test_bench_prints_a_count(bench):
    assert bench.returncode == 0, bench.stdout + bench.stderr
    count = failure_count(bench.stdout)
    results = verdicts(bench.stdout)
    assert [name for _, name in results] == CASES
    assert count == sum(verdict == "FAIL" for verdict, _ in results)


def test_count_parser_rejects_garbled_lines():
    assert failure_count("PASS reset\nfailures = 3\n") == 3
    for text in ["", "failures = \n", "failures = x\n", "failures = 1\nfailures = 1\n"]:
        with pytest.raises(ValueError):
            failure_count(text)


def test_swapped_decision_is_counted(tmp_path):
    copy_sources(tmp_path)
    plant(
        tmp_path / "kf_tune.sv",
        "clocks_next > THRESHOLD",
        "clocks_next < THRESHOLD",
        "a trial bit is kept when the replica is fast",
    )
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    failed = {name for verdict, name in verdicts(result.stdout) if verdict == "FAIL"}
    assert {"right", "slow", "fast"} <= failed
    assert failure_count(result.stdout) == len(failed)


def test_garbled_source_fails(tmp_path):
    copy_sources(tmp_path)
    plant(tmp_path / "kf_tune.sv", "endmodule", "endmodul", "the module is not closed")
    result = run_bench(tmp_path)
    assert result.returncode != 0
    with pytest.raises(ValueError):
        failure_count(result.stdout)


def test_missing_source_fails(tmp_path):
    shutil.copy(RTL / "tb_kf_tune.sv", tmp_path)
    shutil.copy(RTL / "kf_clock_gate.sv", tmp_path)
    result = run_bench(tmp_path)
    assert result.returncode != 0
    with pytest.raises(ValueError):
        failure_count(result.stdout)


def test_bench_without_count_fails(tmp_path):
    copy_sources(tmp_path)
    bench_file = tmp_path / "tb_kf_tune.sv"
    bench_file.write_text(bench_file.read_text().replace('$display("failures = %0d", failures);', ""))
    result = run_bench(tmp_path)
    assert result.returncode != 0
    with pytest.raises(ValueError):
        failure_count(result.stdout)
