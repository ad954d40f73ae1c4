# ============================================================================
# test_fit.py   law fit from sweeps
# ============================================================================
import pytest

from gwalt import fit

RAILS = [1.1, 1.2, 1.3, 1.4, 1.5]


def test_crossing_of_a_rising_sweep():
    bandwidths = [300, 350, 400, 450, 500]
    assert fit.crossing(RAILS, bandwidths, 425) == pytest.approx(1.35)


def test_crossing_does_not_depend_on_point_order():
    bandwidths = [300, 350, 400, 450, 500]
    assert fit.crossing(RAILS[::-1], bandwidths[::-1], 425) == pytest.approx(1.35)


def test_crossing_of_a_falling_sweep():
    assert fit.crossing(RAILS, [500, 450, 400, 350, 300], 425) == pytest.approx(1.25)


def test_sweep_that_never_reaches_the_target_fails():
    with pytest.raises(fit.FitError):
        fit.crossing(RAILS, [300, 310, 320, 330, 340], 425)


def test_garbled_sweep_fails():
    with pytest.raises(fit.FitError):
        fit.crossing(RAILS, [300, float("nan"), 400, 450, 500], 425)
    with pytest.raises(fit.FitError):
        fit.crossing(RAILS, [300, 400], 350)


def test_slopes_recover_known_values():
    shifts_n = [0.045, -0.055, -0.062, 0.062]
    shifts_p = [0.081, -0.081, 0.143, -0.147]
    rails = [0.8 * n + 1.3 * p for n, p in zip(shifts_n, shifts_p)]
    assert fit.slopes(shifts_n, shifts_p, rails) == pytest.approx((0.8, 1.3))


def test_swapped_shifts_give_other_slopes():
    shifts_n = [0.045, -0.055, -0.062, 0.062]
    shifts_p = [0.081, -0.081, 0.143, -0.147]
    rails = [0.8 * n + 1.3 * p for n, p in zip(shifts_n, shifts_p)]
    ntau, ptau = fit.slopes(shifts_p, shifts_n, rails)
    assert (ntau, ptau) != pytest.approx((0.8, 1.3), abs=0.05)


def test_shifts_that_move_together_fail():
    with pytest.raises(fit.FitError):
        fit.slopes([0.01, 0.02, -0.01], [0.02, 0.04, -0.02], [0.03, 0.06, -0.03])


def test_missing_corner_fails():
    with pytest.raises(fit.FitError):
        fit.slopes([0.04], [0.08], [0.1])
    with pytest.raises(fit.FitError):
        fit.slopes([0.04, 0.05, 0.06], [0.08, -0.02, 0.01], [0.1, 0.2])


def test_fit_end_to_end_on_made_up_sweeps():
    truth = {"ss": (0.045, 0.081), "ff": (-0.055, -0.081), "sf": (-0.062, 0.143),
             "fs": (0.062, -0.147), "tt": (0.0, 0.0)}
    data = {}
    for process, (shift_n, shift_p) in truth.items():
        restoring = fit.V0 + 0.9 * shift_n + 1.2 * shift_p
        rails = [1.0 + 0.05 * step for step in range(14)]
        data[process] = {"rails": rails, "bw_mhz": [420 + 800 * (rail - restoring) for rail in rails],
                         "vrefn": 0.89 + shift_n, "vsgp": 1.05 + shift_p}
    result = fit.fit(data)
    assert result["ntau"] == pytest.approx(0.9, abs=1e-6)
    assert result["ptau"] == pytest.approx(1.2, abs=1e-6)
    assert result["k"] == pytest.approx((0.9 * 0.89 + 1.2 * 1.05 - fit.V0) / 1.2)


def test_slopes_through_keep_the_constraint_and_recover_a_law_on_it():
    vrefn_tt, vsgp_tt, total = 0.88, 0.97, 1.35
    ntau = 0.4
    ptau = (total - ntau * vrefn_tt) / vsgp_tt
    shifts_n = [0.044, -0.054, -0.065, 0.065]
    shifts_p = [0.081, -0.078, 0.132, -0.125]
    rails = [ntau * n + ptau * p for n, p in zip(shifts_n, shifts_p)]
    got_n, got_p = fit.slopes_through(shifts_n, shifts_p, rails, vrefn_tt, vsgp_tt, total)
    assert got_n == pytest.approx(ntau, abs=1e-9)
    assert got_p == pytest.approx(ptau, abs=1e-9)
    assert got_n * vrefn_tt + got_p * vsgp_tt == pytest.approx(total, abs=1e-12)


def test_slopes_through_without_shifts_fail():
    with pytest.raises(fit.FitError):
        fit.slopes_through([0.0, 0.0], [0.0, 0.0], [0.01, 0.02], 0.88, 0.97, 1.35)
    with pytest.raises(fit.FitError):
        fit.slopes_through([0.01], [0.02, 0.03], [0.01], 0.88, 0.97, 1.35)


def test_a_law_that_would_add_vbg_is_held_to_a_zero_vbg_term():
    data = made_up_data(ntau=0.2, ptau=0.98)
    result = fit.fit(data)
    assert result["k"] == pytest.approx(0.0, abs=1e-9)
    tt = data["tt"]
    assert result["ntau"] * tt["vrefn"] + result["ptau"] * tt["vsgp"] == pytest.approx(fit.V0)


def made_up_data(ntau, ptau, vrefn=0.89, vsgp=1.05):
    truth = {"ss": (0.045, 0.081), "ff": (-0.055, -0.081), "sf": (-0.062, 0.143),
             "fs": (0.062, -0.147), "tt": (0.0, 0.0)}
    data = {}
    for process, (shift_n, shift_p) in truth.items():
        restoring = fit.V0 + ntau * shift_n + ptau * shift_p
        rails = [1.0 + 0.05 * step for step in range(14)]
        data[process] = {"rails": rails, "bw_mhz": [420 + 800 * (rail - restoring) for rail in rails],
                         "vrefn": vrefn + shift_n, "vsgp": vsgp + shift_p}
    return data


def test_a_missing_core_netlist_fails(tmp_path):
    references = [tmp_path / name for name in ("gwalt_refn.spice", "gwalt_refp.spice")]
    for path in references:
        path.write_text("* reference\n")
    with pytest.raises(fit.FitError):
        fit.measure(str(tmp_path), str(tmp_path / "gwalt_core.spice"), [str(path) for path in references])


def test_a_missing_reference_netlist_fails(tmp_path):
    core = tmp_path / "gwalt_core.spice"
    core.write_text("* core\n")
    refn = tmp_path / "gwalt_refn.spice"
    refn.write_text("* reference\n")
    with pytest.raises(fit.FitError):
        fit.measure(str(tmp_path), str(core), [str(refn), str(tmp_path / "gwalt_refp.spice")])


def test_law_params_for_block_benches(tmp_path):
    from gwalt import law as lawmodule

    path = tmp_path / "law.spice"
    assert lawmodule.main(["--spice", str(path)]) == 0
    text = path.read_text()
    assert text.startswith("* generated by python3 -m gwalt.law")
    law = lawmodule.load()
    assert "vrefn_tt=%.6f" % law.vrefn_tt in text
    assert "vsgp_tt=%.6f" % law.vsgp_tt in text
