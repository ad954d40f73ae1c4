# ============================================================================
# law.py   compensation law and its fitted constants
# ============================================================================
"""vrail = V0 + Ntau (vrefn - vrefn_tt) + Ptau ((avdd - vrefp) - vsgp_tt).

The constants live in law.json, which gwalt.fit writes from the transistor
sweeps. The trim is the actuator: rail(code) = rail(16) + (code - 16) LSB.
"""

import json
import os
from dataclasses import dataclass

LAW_FILE = os.path.join(os.path.dirname(__file__), "law.json")
CODE_CENTRE = 16
CODE_MAX = 31


@dataclass(frozen=True)
class Law:
    v0: float
    ntau: float
    ptau: float
    vrefn_tt: float
    vsgp_tt: float
    lsb: float

    def rail(self, vrefn, vsgp):
        """Target rail for an nMOS reading vrefn and a pMOS reading vsgp = avdd - vrefp."""
        return self.v0 + self.ntau * (vrefn - self.vrefn_tt) + self.ptau * (vsgp - self.vsgp_tt)


def load(path=LAW_FILE):
    with open(path) as handle:
        data = json.load(handle)
    return Law(**{key: float(data[key]) for key in Law.__dataclass_fields__})
