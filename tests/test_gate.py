# ============================================================================
# test_gate.py   reference windows before figures
# ============================================================================
import numpy
import pytest

from benches import gate, prbs
from gwalt import law

TT = gate.centres()["tt"]


def log_text(vrefn=TT["vrefn"], vsgp=TT["vsgp"], vrail=TT["vrail"], extra=""):
    return ("check_vrefn = %g\ncheck_vsgp = %g\ncheck_vrail = %g\ngate_zt_dbohm = 60.1\n%s"
            % (vrefn, vsgp, vrail, extra))


CORNER_DECK = "* deck\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n"
MISMATCH_DECK = "* deck\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n"


def run(tmp_path, capsys, text, process="tt", *more, deck=CORNER_DECK):
    path = tmp_path / "run.log"
    path.write_text(text)
    (tmp_path / "run.sp").write_text(deck)
    code = gate.main(["--log", str(path), "--process", process, *more])
    return code, capsys.readouterr().out


def test_started_references_pass_the_figures(tmp_path, capsys):
    code, out = run(tmp_path, capsys, log_text())
    assert code == 0
    assert "zt_dbohm = 60.1" in out.splitlines()


def test_dead_nmos_reference_withholds_the_figures(tmp_path, capsys):
    code, out = run(tmp_path, capsys, log_text(vrefn=0.002))
    assert code == 1
    assert "zt_dbohm" not in out.replace("gate_", "")


@pytest.mark.parametrize("name", ["vrefn", "vsgp", "vrail"])
def test_each_reading_just_outside_fails_both_sides(tmp_path, capsys, name):
    for sign in (1, -1):
        values = dict(TT)
        values[name] += sign * (gate.HALF_WIDTH[name] + 0.005)
        code, _ = run(tmp_path, capsys, log_text(**values))
        assert code == 1


def test_windows_follow_the_process(tmp_path, capsys):
    ss = gate.centres()["ss"]
    assert run(tmp_path, capsys, log_text(**ss), "ss")[0] == 0
    assert run(tmp_path, capsys, log_text(**ss), "ff")[0] == 1


def test_dead_references_fail_at_every_process(tmp_path, capsys):
    for process, centre in gate.centres().items():
        for name, dead in (("vrefn", 0.0), ("vrefn", 1.8), ("vsgp", 0.0), ("vsgp", 1.8),
                           ("vrail", 0.0), ("vrail", 1.8)):
            values = dict(centre)
            values[name] = dead
            assert run(tmp_path, capsys, log_text(**values), process)[0] == 1


def test_mismatch_sample_passes(tmp_path, capsys):
    # tt sample 17 of the trim run with the former pMOS reference sizes, the
    # widest avdd - vrefp of its 30
    assert run(tmp_path, capsys, log_text(0.871038, 0.990924, 1.36115), deck=MISMATCH_DECK)[0] == 0


def test_former_mismatch_sample_fails_both_windows(tmp_path, capsys):
    # tt sample 30 of run offset with the former references, 0.21 V off in avdd - vrefp
    assert run(tmp_path, capsys, log_text(0.863562, 1.18055, 1.51647))[0] == 1
    assert run(tmp_path, capsys, log_text(0.863562, 1.18055, 1.51647), deck=MISMATCH_DECK)[0] == 1


def test_mismatch_rail_is_held_to_its_own_law(tmp_path, capsys):
    rail = law.load().rail(0.871038, 0.990924)
    for offset, expected in ((0.09, 0), (-0.09, 0), (0.11, 1), (-0.11, 1)):
        text = log_text(0.871038, 0.990924, rail + offset)
        assert run(tmp_path, capsys, text, deck=MISMATCH_DECK)[0] == expected


def test_dead_references_fail_in_a_mismatch_run(tmp_path, capsys):
    for name, dead in (("vrefn", 0.0), ("vrefn", 1.8), ("vsgp", 0.0), ("vsgp", 1.8),
                       ("vrail", 0.0), ("vrail", 1.8)):
        values = dict(TT)
        values[name] = dead
        assert run(tmp_path, capsys, log_text(**values), deck=MISMATCH_DECK)[0] == 1


def test_deck_without_mismatch_switch_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, log_text(), deck="* deck\n")[0] == 1
    assert run(tmp_path, capsys, log_text(), deck="* deck\n.param MC_MM_SWITCH=2\n")[0] == 1


def test_missing_deck_fails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_text())
    assert gate.main(["--log", str(path), "--process", "tt"]) == 1


def test_missing_reading_fails(tmp_path, capsys):
    text = "\n".join(line for line in log_text().splitlines() if "vrail" not in line)
    assert run(tmp_path, capsys, text)[0] == 1


def test_garbled_reading_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, log_text().replace("check_vsgp = %g" % TT["vsgp"], "check_vsgp = nan"))[0] == 1
    assert run(tmp_path, capsys, log_text().replace("check_vsgp = %g" % TT["vsgp"], "check_vsgp = ?"))[0] == 1


def test_unknown_process_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, log_text(), "nokit")[0] == 1


def test_missing_log_fails(tmp_path, capsys):
    assert gate.main(["--log", str(tmp_path / "absent.log"), "--process", "tt"]) == 1


def test_eye_is_gated_with_the_rest(tmp_path, capsys):
    bits = prbs.prbs7(254)
    times = numpy.arange(0, 5e-9 + 256 * prbs.BIT_PERIOD, prbs.BIT_PERIOD / 32)
    points = prbs.pwl_points(bits, -0.04, 0.04)
    values = numpy.interp(times, *zip(*points))
    numpy.savetxt(tmp_path / "eye.txt", numpy.column_stack([times, values]))
    code, out = run(tmp_path, capsys, log_text(), "tt", "--eye", "eye.txt")
    assert code == 0
    line = [text for text in out.splitlines() if text.startswith("eye_mv")][0]
    assert float(line.split("=")[1]) == pytest.approx(80.0, abs=1.0)
    code, out = run(tmp_path, capsys, log_text(vrefn=0.0), "tt", "--eye", "eye.txt")
    assert code == 1 and "eye_mv" not in out


LOOPS = ("gate_loop_gain_db_loop1 = 52\ngate_pm_deg_loop1 = %g\n"
         "gate_loop_gain_db_loop2 = %g\ngate_pm_deg_loop2 = %g\n")


def figure(out, name):
    lines = [text for text in out.splitlines() if text.startswith(name + " =")]
    return float(lines[0].split("=")[1]) if lines else None


@pytest.mark.parametrize("first, second", [(71.0, 48.0), (48.0, 71.0)])
def test_worst_loop_is_taken_in_either_order(tmp_path, capsys, first, second):
    code, out = run(tmp_path, capsys, log_text(extra=LOOPS % (first, 45, second)), "tt",
                    "--worst", "pm_deg", "--worst", "loop_gain_db", "--gain-floor", "30")
    assert code == 0
    assert figure(out, "pm_deg") == 48.0
    assert figure(out, "loop_gain_db") == 45.0


def test_low_loop_gain_withholds_the_phase_margin(tmp_path, capsys):
    code, out = run(tmp_path, capsys, log_text(extra=LOOPS % (70, 24, 65)), "tt",
                    "--worst", "pm_deg", "--worst", "loop_gain_db", "--gain-floor", "30")
    assert figure(out, "pm_deg") is None
    assert figure(out, "loop_gain_db") == 24.0


def test_worst_of_nothing_fails(tmp_path, capsys):
    code, _ = run(tmp_path, capsys, log_text(), "tt", "--worst", "pm_deg")
    assert code == 1


# ----------------------------------------------------------------------------
# Settling figures of a start-up bench
# ----------------------------------------------------------------------------

SETTLE = ("--settle", "settle_n_us=vrefn", "--settle", "settle_p_us=vsgp", "--run-us", "80")
STARTED = "gate_settle_n_us = 17.0\ngate_settle_p_us = 21.3\ngate_isupply_ma = 3.45\n"


def figures_of(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in out.splitlines() if " = " in line and not line.startswith("gate")}


def test_started_references_print_their_own_settling(tmp_path, capsys):
    code, out = run(tmp_path, capsys, log_text(extra=STARTED), "tt", *SETTLE)
    assert code == 0
    figures = figures_of(out)
    assert figures["settle_n_us"] == 17.0 and figures["settle_p_us"] == 21.3
    assert figures["isupply_ma"] == 3.45


@pytest.mark.parametrize("dead, late, kept", [("vrefn", "settle_n_us", "settle_p_us"),
                                              ("vsgp", "settle_p_us", "settle_n_us")])
def test_reference_that_never_settled_prints_the_run_length(tmp_path, capsys, dead, late, kept):
    values = dict(TT)
    values[dead] = 0.30
    code, out = run(tmp_path, capsys, log_text(extra=STARTED, **values), "tt", *SETTLE)
    assert code == 0
    figures = figures_of(out)
    assert figures[late] == 80.0
    assert figures[kept] == {"settle_n_us": 17.0, "settle_p_us": 21.3}[kept]
    assert "isupply_ma" not in figures and "zt_dbohm" not in figures


def test_dead_rail_alone_withholds_every_figure(tmp_path, capsys):
    code, out = run(tmp_path, capsys, log_text(vrail=0.2, extra=STARTED), "tt", *SETTLE)
    assert code == 1
    assert figures_of(out) == {}


def test_settling_without_run_length_fails(tmp_path, capsys):
    values = dict(TT, vrefn=0.30)
    code, _ = run(tmp_path, capsys, log_text(extra=STARTED, **values), "tt",
                  "--settle", "settle_n_us=vrefn")
    assert code == 1


@pytest.mark.parametrize("pair", ["settle_n_us", "settle_n_us=vbg", "=vrefn"])
def test_garbled_settle_pair_fails(tmp_path, capsys, pair):
    code, _ = run(tmp_path, capsys, log_text(extra=STARTED), "tt", "--settle", pair,
                  "--run-us", "80")
    assert code == 1


def test_missing_settling_figure_fails(tmp_path, capsys):
    code, _ = run(tmp_path, capsys, log_text(extra="gate_settle_p_us = 21.3\n"), "tt", *SETTLE)
    assert code == 1
