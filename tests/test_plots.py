# ============================================================================
# test_plots.py   datasheet curve readers
# ============================================================================
import pytest

from benches import plots


def test_record_reads_columns_by_name(tmp_path):
    path = tmp_path / "bw_code.txt"
    path.write_text("# record\ncode rail_v bw_mhz\n0 1.25 343.3\n31 1.44 490.3\nbw_per_code_mhz = 4.7\n")
    code, bandwidth = plots.record(str(path), ("code", "bw_mhz"))
    assert list(code) == [0, 31]
    assert list(bandwidth) == [343.3, 490.3]


def test_record_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.record(str(tmp_path / "absent.txt"), ("code",))
    path = tmp_path / "bw_code.txt"
    path.write_text("code rail_v\n0 x\n1 1.3\n")
    with pytest.raises(plots.PlotError):
        plots.record(str(path), ("rail_v",))
    with pytest.raises(plots.PlotError):
        plots.record(str(path), ("bw_mhz",))


def test_missing_run_writes_nothing(tmp_path):
    out = tmp_path / "img"
    assert plots.main(["--run", str(tmp_path / "none"), "--code-record",
                       str(tmp_path / "none.txt"), "--out", str(out)]) == 1
    assert list(out.iterdir()) == []
