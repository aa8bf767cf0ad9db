import math
import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

from gangtrack import mismatch
from gangtrack.mismatch import NetlistError, SIGMA_FIN, delvtrand, device_paths, flatten

TWO_LEVEL = """* two levels
.SUBCKT inv a y vdd vss
Mn y a vss vss nmos_lvt nfin=2 l=20n $ pull-down
Np y a vdd vdd pmos_lvt
+ nfin=3 l=20n
Cw_y y vss '0.15f*cap_scale*wire_scale'
.ends inv

.subckt buf in out vdd vss
* two stages
X1 in mid vdd vss INV
x2 mid out vdd vss inv
R1 mid vss '10k * res_scale'
.ends

vsup supply 0 0.7
xb a z supply 0 buf
"""


def test_two_level_flattening():
    flat = flatten(TWO_LEVEL).splitlines()
    assert flat == [
        "vsup supply 0 0.7",
        "n.xb.x1.nn xb.mid a 0 0 nmos_lvt nfin=2 l=20n",
        "n.xb.x1.np xb.mid a supply supply pmos_lvt nfin=3 l=20n",
        "c.xb.x1.cw_y xb.mid 0 '0.15f*cap_scale*wire_scale'",
        "n.xb.x2.nn z xb.mid 0 0 nmos_lvt nfin=2 l=20n",
        "n.xb.x2.np z xb.mid supply supply pmos_lvt nfin=3 l=20n",
        "c.xb.x2.cw_y z 0 '0.15f*cap_scale*wire_scale'",
        "r.xb.r1 xb.mid 0 '10k * res_scale'",
    ]


def test_internal_nets_get_the_instance_path():
    text = TWO_LEVEL.replace("Cw_y y vss", "Ck y inner").replace(".ends inv", "Rk inner vss 1k\n.ends inv")
    flat = flatten(text)
    assert "c.xb.x1.ck xb.mid xb.x1.inner" in flat
    assert "r.xb.x2.rk xb.x2.inner 0 1k" in flat


def test_mismatch_on_every_device_and_tag():
    flat = flatten(TWO_LEVEL, seed=3)
    values = device_paths(flat)
    assert set(values) == {"xb.x1.nn", "xb.x1.np", "xb.x2.nn", "xb.x2.np"}
    assert values["xb.x1.nn"] == pytest.approx(delvtrand(3, "xb.x1.nn", 2), rel=1e-6)
    assert values["xb.x2.np"] == pytest.approx(delvtrand(3, "xb.x2.np", 3), rel=1e-6)

    # a tag renames but draws the same die
    tagged = flatten(TWO_LEVEL, seed=3, tag="u7")
    assert "n.u7.xb.x1.nn u7.xb.mid a 0 0" in tagged
    assert device_paths(tagged)["u7.xb.x1.nn"] == values["xb.x1.nn"]


def test_scope_limits_the_devices():
    flat = flatten(TWO_LEVEL, seed=3, scope=["xb.x2"])
    values = device_paths(flat)
    assert values["xb.x1.nn"] is None and values["xb.x1.np"] is None
    assert values["xb.x2.nn"] is not None and values["xb.x2.np"] is not None

    # a prefix matches whole instance names only
    assert all(value is None for value in device_paths(flatten(TWO_LEVEL, seed=3, scope=["xb.x"])).values())


def test_same_seed_and_path_repeat():
    assert delvtrand(5, "xrx.xsad0.ninp", 8) == delvtrand(5, "xrx.xsad0.ninp", 8)
    assert delvtrand(5, "XRX.xsad0.Ninp", 8) == delvtrand(5, "xrx.xsad0.ninp", 8)
    assert delvtrand(5, "xrx.xsad0.ninp", 8) != delvtrand(5, "xrx.xsad0.ninn", 8)
    assert delvtrand(5, "xrx.xsad0.ninp", 8) != delvtrand(6, "xrx.xsad0.ninp", 8)


def test_m_and_n_names_draw_alike():
    with_m = flatten(TWO_LEVEL, seed=1)
    with_n = flatten(TWO_LEVEL.replace("Mn y a", "Nn y a"), seed=1)
    assert with_m == with_n


@pytest.mark.parametrize("nfin", [1, 4])
def test_sigma_scales_with_fins(nfin):
    draws = np.array([delvtrand(11, f"x{index}.n1", nfin) for index in range(4000)])
    expected = SIGMA_FIN / math.sqrt(nfin)
    assert abs(np.mean(draws)) < 0.1 * expected
    assert np.std(draws) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("nfin", [0, -2, 2.5, "4", True])
def test_bad_fin_count_raises(nfin):
    with pytest.raises(NetlistError):
        delvtrand(1, "x1.n1", nfin)


@pytest.mark.parametrize("text, message", [
    (".subckt inv a y\nNn y a 0 0 nmos_lvt nfin=1 l=20n\nxa p q inv\n", "no .ends"),
    (".subckt inv a y\nNn y a 0 0 nmos_lvt nfin=1 l=20n\n.ends\nxa p q nand\n", "unknown subckt"),
    (".subckt inv a y\nNn y a 0 0 nmos_lvt nfin=1 l=20n\n.ends\nxa p q r inv\n", "3 nodes"),
    (".subckt inv a y\nNn y a 0 0 nmos_lvt nfin=1 l=20n\n.ends other\n", "closes subckt"),
    (".ends\n", "without .subckt"),
    (".subckt inv a y\nNn y a 0 nmos_lvt\n.ends\nxa p q inv\n", "terminals"),
    (".subckt inv a y\nNn y a 0 0 nmos_lvt l=20n\n.ends\nxa p q inv\n", "without nfin"),
    (".subckt inv a y\nBn y a v=1\n.ends\nxa p q inv\n", "not supported"),
    (".subckt inv a y\nxb a y inv\n.ends\nxa p q inv\n", "itself"),
    (".subckt inv a y\nRn y a '10k\n.ends\nxa p q inv\n", "unbalanced quote"),
    ("+ nfin=1\n", "continuation"),
])
def test_garbled_netlist_raises(text, message):
    with pytest.raises(NetlistError, match=message):
        flatten(text, seed=1)


def test_existing_delvtrand_raises():
    text = ".subckt one a\nNn a a 0 0 nmos_lvt nfin=1 l=20n delvtrand=0.01\n.ends\nx1 p one\n"
    with pytest.raises(NetlistError, match="already"):
        flatten(text, seed=1)


def test_dollar_inside_quotes_is_kept():
    assert mismatch.tokens("R1 a b '1k*$x' $ note".replace(" $ note", "")) == ["R1", "a", "b", "'1k*$x'"]
    assert mismatch.logical_lines("R1 a b '1k' $ note\n")[0][1] == "R1 a b '1k'"


def test_key_value_with_spaces():
    assert mismatch.tokens("Nn y a 0 0 nmos_lvt nfin = 2 l= 20n") == ["Nn", "y", "a", "0", "0", "nmos_lvt", "nfin=2", "l=20n"]


def test_global_nets_keep_their_names():
    text = ".global vpwr\n.subckt one a\nRn a vpwr 1k\n.ends\nx1 p one\n"
    assert "r.x1.rn p vpwr 1k" in flatten(text)


def test_ngspice_model_takes_delvtrand(tmp_path):
    # The OSDI model must take delvtrand as an instance parameter, or every die would be the same.
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {models / 'osdi' / 'bsimcmg.osdi'}\n")
    (tmp_path / "vth.sp").write_text(f"""delvtrand check
.include {models / 'ngspice' / '7nm_TT.pm'}
vd d 0 0.7
vg g 0 0.3
N1 d g 0 0 nmos_lvt nfin=4 l=20n
N2 d g 0 0 nmos_lvt nfin=4 l=20n delvtrand=0.01
.control
op
print @n1[vth] @n2[vth]
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "vth.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"@(n[12])\[vth\]\s*=\s*(\S+)", result.stdout))
    assert set(values) == {"n1", "n2"}, result.stdout + result.stderr
    assert float(values["n1"]) - float(values["n2"]) == pytest.approx(0.01, abs=1e-4)
