"""Calibration search testbench in Icarus."""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(tmp_path, sources):
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout


def test_search_bench_passes(tmp_path):
    print("running the calibration search testbench")
    output = run_bench(tmp_path, [ROOT / "rtl/cal_search.sv", ROOT / "tests/cal_search_tb.sv"])
    print(output)
    assert "FAIL" not in output
    assert "\n0 failures" in output


def test_bench_catches_a_swapped_decision(tmp_path):
    print("running the testbench on a search that keeps a bit on the wrong decision")
    source = (ROOT / "rtl/cal_search.sv").read_text()
    wrong = source.replace("assign kept       = too_little ?", "assign kept       = too_much ?")
    assert wrong != source
    (tmp_path / "cal_search.sv").write_text(wrong)
    output = run_bench(tmp_path, [tmp_path / "cal_search.sv", ROOT / "tests/cal_search_tb.sv"])
    assert "FAIL" in output
