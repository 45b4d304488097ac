import pytest

from gotbias import spice


def deck(saves):
    probes = " ".join("v(a)" for _ in range(saves))
    return f"""divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
save {probes}
op
print v(a)
.endc
.end
"""


def test_save_line_within_the_limit_runs(tmp_path):
    assert "v(a) = 1" in spice.run(deck(999), tmp_path)


def test_save_line_that_ngspice_drops_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="too many args"):
        spice.run(deck(1001), tmp_path)
