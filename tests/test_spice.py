import math

import numpy as np

from naklock import spice

# Thevenin of the divider: 0.5 V behind 500 ohm into 1 pF, so tau is 0.5 ns
RC_DECK = """rc step
V1 a 0 PWL(0 0 0.1n 0 0.101n 1)
R1 a b 1k
R2 b 0 1k
C1 b 0 1p
.end
"""


def test_transient_keeps_its_probes_and_frees_the_rest(tmp_path):
    with spice.Session(tmp_path, RC_DECK, "rc") as session:
        t, waves = session.transient(3e-9, ["v(b)"], step=10e-12, max_step=10e-12)
        assert set(waves) == {"v(b)"}
        expected = 0.5 * (1 - np.exp(-(t - 0.101e-9) / 0.5e-9))
        settled = t > 0.2e-9
        assert np.max(np.abs(waves["v(b)"][settled] - expected[settled])) < 0.01
        assert math.isclose(waves["v(b)"][-1], 0.5 * (1 - math.exp(-2.899 / 0.5)), abs_tol=0.005)

        # a node left out of the probes is still there for the next analysis
        session.send(["op", "print v(a) i(v1)", "destroy all"])
        t, waves = session.transient(1e-9, ["v(a)", "i(v1)"], step=10e-12, max_step=10e-12)
    assert waves["v(a)"][-1] == 1.0
    charged = 0.5 * (1 - math.exp(-0.899 / 0.5))
    assert math.isclose(waves["i(v1)"][-1], -(1.0 - charged) / 1000, rel_tol=0.01)
    log = (tmp_path / "rc.log").read_text()
    assert "v(a) = 0.0000000e+00" in log and "not available" not in log
