# ============================================================================
# test_sumnet_post.py   network law from the sumnet bench's points
# ============================================================================
import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location(
    "sumnet_post", os.path.join(ROOT, "benches", "cells", "sumnet_post.py"))
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

# gains of sum_inp - sum_inn from refn_buf, refp_buf, vbg_buf, sum_out, avdd
GAIN = (0.13, -0.31, -0.03, -0.57, 0.31)
BASE = (0.8775, 0.828, 1.19, 0.675, 1.8)
STEP_PER_CODE = 0.0017


def point(pins, code=16):
    value = sum(g * p for g, p in zip(GAIN, pins)) + STEP_PER_CODE * (code - 16)
    return list(pins) + [0.7 + value, 0.7]


def points_text():
    rows = [point(BASE)]
    for index in range(5):
        pins = list(BASE)
        pins[index] += 0.1
        pins[(index + 1) % 5] += 1e-4
        rows.append(point(pins))
    rows.append(point([BASE[0] - 2e-5] + list(BASE[1:]), code=0))
    rows.append(point(BASE, code=31))
    return "\n".join(" ".join("%.12e" % value for value in [1.8] + row) for row in rows) + "\n"


def test_known_network_gives_its_law():
    got = post.realised(post.read_points(points_text()))
    assert got["ntau"] == pytest.approx(-2 * 0.13 / -0.57, rel=1e-9)
    assert got["ptau"] == pytest.approx(2 * -0.31 / -0.57, rel=1e-9)
    assert got["k"] == pytest.approx(2 * -0.03 / -0.57, rel=1e-9)
    assert got["lsb"] == pytest.approx(2 * STEP_PER_CODE / 0.57 * 1.20 / 1.19, rel=1e-9)


def test_errors_are_signed_percent():
    design = {"ntau": 0.5, "ptau": 1.0, "k": 0.1, "lsb": 0.006}
    got = {"ntau": 0.501, "ptau": 0.99, "k": 0.1, "lsb": 0.012}
    error = post.errors(got, design)
    assert error["ntau"] == pytest.approx(0.2)
    assert error["ptau"] == pytest.approx(-1.0)
    assert error["k"] == pytest.approx(0.0)
    assert error["lsb"] == pytest.approx(100.0)


def test_main_prints_rows_against_the_law(tmp_path, capsys):
    (tmp_path / "sumnet_points.txt").write_text(points_text())
    law = {"ntau": -2 * 0.13 / -0.57, "ptau": 1.0, "k": 0.1, "lsb": 0.006, "v0": 1.35}
    (tmp_path / "law.json").write_text(json.dumps(law))
    assert post.main(["--points", str(tmp_path / "sumnet_points.txt"),
                      "--law", str(tmp_path / "law.json")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["ntau_error_pct"]) == pytest.approx(0.0, abs=1e-4)
    assert float(lines["ptau_error_pct"]) == pytest.approx(8.7719, abs=1e-3)


def test_committed_law_has_every_design_value():
    design = post.load_design()
    assert set(design) == {"ntau", "ptau", "k", "lsb"}


@pytest.mark.parametrize("text", [
    "",
    points_text().replace("e-01", "x-01", 1),
    "\n".join(points_text().splitlines()[:-1]),
    points_text().replace("8.775000000000e-01", "nan", 1),
    points_text().replace("1.800000000000e+00 8.775000000000e-01 ", "", 1),
])
def test_missing_or_garbled_points_are_refused(text):
    with pytest.raises(post.PostError):
        post.realised(post.read_points(text))


def test_points_that_do_not_separate_the_pins_are_refused():
    rows = points_text().splitlines()
    rows[2] = rows[1]
    with pytest.raises(post.PostError):
        post.realised(post.read_points("\n".join(rows)))


def test_missing_file_or_design_value_fails(tmp_path):
    assert post.main(["--points", str(tmp_path / "none.txt")]) == 1
    (tmp_path / "sumnet_points.txt").write_text(points_text())
    (tmp_path / "law.json").write_text(json.dumps({"ntau": 0.47, "ptau": 1.1, "k": 0.11}))
    assert post.main(["--points", str(tmp_path / "sumnet_points.txt"),
                      "--law", str(tmp_path / "law.json")]) == 1
