# ============================================================================
# test_dead_reference.py   offset run forced into the zero state
# ============================================================================
import os
import shutil
import subprocess

import pytest

from benches import gate
from gwalt import corners, spice

PATCH = os.path.join(spice.ROOT, "tests", "cases", "dead_refn.patch")
LEAVES = ("gwalt_refn", "gwalt_refp", "gwalt_opamp", "gwalt_sumbias", "gwalt_sumnet",
          "gwalt_trimbuf", "gwalt_ldo", "gwalt_tia")


def project_copy(root, patched):
    for folder in ("circuits", "benches"):
        shutil.copytree(os.path.join(spice.ROOT, folder), os.path.join(root, folder))
    if patched:
        subprocess.run(["patch", "-p1", "-s", "-i", PATCH], cwd=root, check=True)


def offset_run(root):
    """Run benches/offset.sp of the copy at tt and return the gate's exit code and output."""
    with open(os.path.join(root, "benches", "offset.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    deck = ["GWALT offset, copy", corners.kit_header("tt").rstrip(),
            ".temp 27", ".param vdd=1.8", ".param dvdd=1.8"]
    deck += [".include circuits/%s.spice" % cell for cell in LEAVES]
    path = os.path.join(root, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", path], cwd=root, capture_output=True, text=True)
    log = os.path.join(root, "run.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        return None, result.stdout
    return gate.main(["--log", log, "--process", "tt"]), result.stdout


def test_started_copy_prints_the_offset(tmp_path, capsys):
    project_copy(str(tmp_path), patched=False)
    code, _ = offset_run(str(tmp_path))
    assert code == 0
    assert any(line.startswith("offset_mv = ") for line in capsys.readouterr().out.splitlines())


# Listed miss. Since the trim register's view joined gwalt_top, the patched
# copy's operating point converges to a started state of the patched
# reference (vrefn 0.852 V against 0.877 V, inside its window) instead of the
# zero-current state, so the offset is printed. A kick that never fires is caught by ref_startup
# (fault refn_no_kick).
@pytest.mark.xfail(strict=False, reason="patched copy converges to a started state, "
                   "vrefn 0.852 V inside its window")
def test_dead_reference_withholds_the_offset(tmp_path, capsys):
    project_copy(str(tmp_path), patched=True)
    code, log = offset_run(str(tmp_path))
    printed = capsys.readouterr().out.splitlines()
    assert code != 0
    assert not any(line.startswith("offset_mv = ") for line in printed)
