# ============================================================================
# test_crossings.py   crossed-corner headers and worst figures
# ============================================================================
import math

import pytest

from benches import block_runner, crossings

KIT_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_{passives}.spice",
    "continuous/parameters_cap_{passives}.spice",
    "continuous/models_fet.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_{rescap}__cap_{rescap}.spice",
    "rescap/res_{rescap}__cap_{rescap}__lin.spice",
)


def fake_kit(root):
    """A kit folder holding every file that a tt, ss or ff header can name."""
    combined = root / "sky130A" / "libs.tech" / "combined"
    for process in ("tt", "ss", "ff"):
        for passives, rescap in (("nom", "typical"), ("low", "low"), ("high", "high")):
            for name in KIT_FILES:
                path = combined / name.format(process=process, passives=passives, rescap=rescap)
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text("* model\n")
    return combined


def tt_header(combined):
    lines = [".param MC_MM_SWITCH=0"]
    lines += [".include %s/%s" % (combined, name.format(process="tt", passives="nom", rescap="typical"))
              for name in KIT_FILES]
    lines += [".option seed=1 ", ".temp 27", ".param vdd=1.8", ".param dvdd=1.8"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------------

def test_header_moves_process_passives_and_conditions(tmp_path):
    combined = fake_kit(tmp_path)
    crossing = crossings.Crossing("ss_cold", "ss", 1.7, 0, "low")
    text = crossings.header(tt_header(combined), crossing)
    assert "parameters_fet_ss.spice" in text
    assert "corners/ss.spice" in text and "corners/ss/specialized_cells.spice" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low.spice" in text
    assert "rescap/res_low__cap_low__lin.spice" in text
    assert "_tt" not in text and "/tt" not in text
    assert "_nom" not in text and "typical" not in text
    assert text.splitlines()[-3:] == [".temp 0", ".param vdd=1.7", ".param dvdd=1.7"]
    assert ".temp 27" not in text and "vdd=1.8" not in text and "seed" not in text


def test_high_passives_go_with_fast_transistors(tmp_path):
    combined = fake_kit(tmp_path)
    crossing = crossings.Crossing("ff_hot", "ff", 1.7, 70, "high")
    text = crossings.header(tt_header(combined), crossing)
    assert "parameters_fet_ff.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high__lin.spice" in text and "low" not in text
    assert ".temp 70" in text


def test_the_four_crossings_are_the_planned_ones():
    planned = {(crossing.process, crossing.vdd, crossing.temp, crossing.passives)
               for crossing in crossings.CROSSINGS}
    assert planned == {("ss", 1.7, 0, "low"), ("ff", 1.7, 70, "high"),
                       ("ss", 1.7, 70, "high"), ("ff", 1.9, 0, "low")}
    assert len({crossing.name for crossing in crossings.CROSSINGS}) == 4


def test_wrong_kit_path_is_refused(tmp_path):
    combined = fake_kit(tmp_path)
    text = tt_header(combined).replace("sky130A", "nokit")
    with pytest.raises(crossings.CrossingError):
        crossings.header(text, crossings.CROSSINGS[0])


def test_header_without_passive_paths_is_refused(tmp_path):
    combined = fake_kit(tmp_path)
    text = tt_header(combined).replace("parameters_res_nom", "parameters_res_other")
    with pytest.raises(crossings.CrossingError):
        crossings.header(text, crossings.CROSSINGS[0])


def test_header_with_a_passive_corner_already_set_is_refused(tmp_path):
    combined = fake_kit(tmp_path)
    text = tt_header(combined).replace("res_typical__cap_typical", "res_high__cap_high")
    with pytest.raises(crossings.CrossingError):
        crossings.header(text, crossings.CROSSINGS[0])


def test_garbled_header_is_refused():
    with pytest.raises(crossings.CrossingError):
        crossings.header("* not a header\n", crossings.CROSSINGS[0])


def test_unknown_passive_corner_is_refused(tmp_path):
    combined = fake_kit(tmp_path)
    with pytest.raises(crossings.CrossingError):
        crossings.header(tt_header(combined), crossings.Crossing("x", "ss", 1.7, 0, "typical"))


# ----------------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------------

def figures(zt, bw, peaking):
    return {"zt_dbohm": zt, "bw_mhz": bw, "peaking_db": peaking}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_each_figure_in_either_order(order):
    results = dict(list({
        "a": figures(58.6, 470.0, 0.38),
        "b": figures(61.3, 366.0, 0.08),
        "c": figures(60.1, 520.0, 0.42),
    }.items())[::order])
    picked = crossings.worst(results)
    assert picked["zt_min_dbohm"] == (58.6, "a")
    assert picked["zt_max_dbohm"] == (61.3, "b")
    assert picked["bw_min_mhz"] == (366.0, "b")
    assert picked["peaking_max_db"] == (0.42, "c")


def test_worst_follows_the_values_not_the_names():
    results = {"a": figures(61.3, 366.0, 0.42), "b": figures(58.6, 470.0, 0.08)}
    picked = crossings.worst(results)
    assert picked["zt_min_dbohm"] == (58.6, "b")
    assert picked["zt_max_dbohm"] == (61.3, "a")
    assert picked["bw_min_mhz"] == (366.0, "a")
    assert picked["peaking_max_db"] == (0.42, "a")


def test_worst_refuses_a_missing_figure():
    results = {"a": figures(60.0, 400.0, 0.2), "b": {"zt_dbohm": 60.0, "bw_mhz": 400.0}}
    with pytest.raises(crossings.CrossingError):
        crossings.worst(results)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "400"])
def test_worst_refuses_a_garbled_figure(bad):
    results = {"a": figures(60.0, 400.0, 0.2), "b": figures(60.0, bad, 0.2)}
    with pytest.raises(crossings.CrossingError):
        crossings.worst(results)


def test_worst_refuses_no_results():
    with pytest.raises(crossings.CrossingError):
        crossings.worst({})


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert crossings.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_command_fails_on_a_missing_header(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert crossings.main() == 1


def test_command_fails_on_a_wrong_kit(monkeypatch, tmp_path):
    combined = fake_kit(tmp_path)
    path = tmp_path / "header.spice"
    path.write_text(tt_header(combined).replace("sky130A", "nokit"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert crossings.main() == 1


# ----------------------------------------------------------------------------
# Block benches at the crossings
# ----------------------------------------------------------------------------

BLOCK = """* bench
.include ../../build/header/tt.spice
.param supply=1.8
.temp 27
vdd avdd 0 {supply}
"""


@pytest.fixture
def headers(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "header"
    folder.mkdir(parents=True)
    for crossing in crossings.CROSSINGS:
        (folder / ("%s_res%s.spice" % (crossing.process, crossing.passives))).write_text("* h\n")
    monkeypatch.setattr(block_runner.spice, "ROOT", str(tmp_path))
    return folder


def test_block_bench_takes_the_crossing(headers):
    crossing = crossings.Crossing("ff_hot", "ff", 1.7, 70, "high")
    text, notes = block_runner.crossing_deck(BLOCK, crossing)
    assert ".include %s" % (headers / "ff_reshigh.spice") in text
    assert ".temp 70" in text and ".temp 27" not in text
    assert ".param supply=1.7" in text and "supply=1.8" not in text
    assert notes == []


def test_block_bench_keeps_its_own_sweep_and_supply(headers):
    text = BLOCK.replace(".param supply=1.8\n", "").replace(".temp 27\n", "")
    text += "foreach t 0 27 70\n  option temp=$t\nend\n"
    deck, notes = block_runner.crossing_deck(text, crossings.CROSSINGS[0])
    assert "foreach t 0 27 70" in deck
    assert notes == ["the bench sweeps temperature itself", "the bench holds its own supply"]


def test_block_bench_without_a_temperature_is_refused(headers):
    with pytest.raises(ValueError):
        block_runner.crossing_deck(BLOCK.replace(".temp 27\n", ""), crossings.CROSSINGS[0])


def test_block_bench_without_its_header_line_is_refused(headers):
    with pytest.raises(ValueError):
        block_runner.crossing_deck(BLOCK.replace("tt.spice", "other.spice"), crossings.CROSSINGS[0])


def test_block_bench_without_crossing_headers_is_refused(headers):
    for path in headers.iterdir():
        path.unlink()
    with pytest.raises(ValueError):
        block_runner.crossing_deck(BLOCK, crossings.CROSSINGS[0])
