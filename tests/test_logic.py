# ============================================================================
# test_logicbench.py   count lines and the planted bit reversal
# ============================================================================
import os
import shutil
import subprocess

import pytest

from benches import logic

PATCH = os.path.join(logic.ROOT, "tests", "cases", "ctrl_bit_reverse.patch")


def bench_text(failed=2, checks=190):
    lines = ["FAIL %d.0 ns: code %d loaded with TRIM_LOAD, code 00000, expected 00001" % (index, index)
             for index in range(failed)]
    return "\n".join(lines + ["RESULT checks %d failures %d" % (checks, failed),
                              "tb/gwalt_ctrl_tb.sv:162: $finish called at 18675000 (1ps)"]) + "\n"


def run_bench(tmp_path, monkeypatch, capsys, rtl):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    code = logic.main(["--rtl", str(rtl)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, printed


def rtl_copy(tmp_path, patch=None):
    shutil.copytree(os.path.join(logic.ROOT, "rtl"), str(tmp_path / "rtl"))
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", patch], cwd=str(tmp_path), check=True)
    return tmp_path / "rtl"


# ----------------------------------------------------------------------------
# Count lines
# ----------------------------------------------------------------------------

def test_failures_known_answer():
    assert logic.failures(bench_text(failed=3)) == 3
    assert logic.failures(bench_text(failed=0)) == 0


def test_unknowns_known_answer():
    text = ("UNKNOWN 25.0 ns: code[0] = x, reset, clock unknown\n"
            "UNKNOWN 25.0 ns: code[3] = x, reset, clock unknown\n"
            "RESULT samples 14 unknown_bits 2\n")
    assert logic.unknowns(text) == 2


def test_missing_result_line_fails():
    text = bench_text().replace("RESULT", "# RESULT")
    with pytest.raises(logic.LogicError):
        logic.failures(text)


@pytest.mark.parametrize("line", ["RESULT checks 190 failures x",
                                  "RESULT checks 190 failures",
                                  "RESULT samples 190 failures 2",
                                  "RESULT checks 190 failures 2 extra"])
def test_garbled_result_line_fails(line):
    text = bench_text().replace("RESULT checks 190 failures 2", line)
    with pytest.raises(logic.LogicError):
        logic.failures(text)


def test_second_result_line_fails():
    with pytest.raises(logic.LogicError):
        logic.failures(bench_text() + "RESULT checks 190 failures 0\n")


def test_count_must_agree_with_reported_failures():
    with pytest.raises(logic.LogicError):
        logic.failures(bench_text().replace("failures 2", "failures 0"))


def test_run_without_checks_fails():
    with pytest.raises(logic.LogicError):
        logic.failures(bench_text(failed=0, checks=0))


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def test_product_rtl_passes(tmp_path, monkeypatch, capsys):
    code, printed = run_bench(tmp_path, monkeypatch, capsys, rtl_copy(tmp_path))
    assert code == 0
    assert printed == {"failures": "0", "unknowns": "0"}


def test_reversed_bit_order_is_caught(tmp_path, monkeypatch, capsys):
    code, printed = run_bench(tmp_path, monkeypatch, capsys, rtl_copy(tmp_path, PATCH))
    assert code == 0
    assert int(printed["failures"]) > 0


def test_rtl_that_does_not_compile_prints_nothing(tmp_path, monkeypatch, capsys):
    rtl = rtl_copy(tmp_path)
    source = rtl / "gwalt_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    code, printed = run_bench(tmp_path, monkeypatch, capsys, rtl)
    assert code == 1
    assert printed == {}


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1
    assert capsys.readouterr().out == ""
