import numpy as np
import pytest

from model import spice
from model.pi_table import TableError, rdac_level

pi = spice.bench_module("pi")

LOG = """Circuit: pi bench rdac level
Doing analysis at TEMP = 25.000000 and TNOM = 25.000000
No. of Data Rows : 1
v(vrdac) = 3.999995e-01
Note: Simulation executed from .control section
"""


# rdac operating point

def test_rdac_level_read():
    assert pi.rdac_level(LOG, 0.7) == pytest.approx(0.4, abs=1e-5)
    assert pi.rdac_level(LOG.replace("3.999995e-01", "2.125000e-01"), 0.7) == pytest.approx(0.2125, abs=1e-6)


@pytest.mark.parametrize("text", [
    LOG.replace("v(vrdac) = 3.999995e-01\n", ""),
    LOG + "v(vrdac) = 4.1e-01\n",
    LOG.replace("3.999995e-01", "nan(ind)"),
    LOG.replace("3.999995e-01", "7.5e-01"),
    LOG.replace("3.999995e-01", "-1e-03"),
    "",
])
def test_rdac_level_refuses_missing_repeated_garbled_or_outside(text):
    with pytest.raises(ValueError):
        pi.rdac_level(text, 0.7)


def test_model_table_reads_the_same_level():
    assert rdac_level(LOG, 0.7) == pytest.approx(0.4, abs=1e-5)
    with pytest.raises(TableError):
        rdac_level("", 0.7)


def test_rdac_deck_sets_the_code_bits():
    lines = pi.rdac_deck("h.spice", "c.spice", 0.7, 9)
    assert "xrdac vddb 0 0 vddb vrdac vddb 0 rdac" in lines
    assert "print v(vrdac)" in lines


# steered mixer cores

def test_steered_core_follows_the_map():
    codes = [31, 32, 33]
    times = [0.0, 1e-9, 2e-9]
    lines = pi.steered_core("q", "oqp", "oqn", codes, times, 0.7)
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert len(sources) == 28
    # quadrant unit moves from I+ to Q+ at the second code, and only there
    assert sources["vquqip"].startswith("vquqip quqip 0 PWL(")
    assert "9.92500e-10 0.7000" in sources["vquqip"] and "1.00750e-09 0.0000" in sources["vquqip"]
    assert "9.92500e-10 0.0000" in sources["vquqqp"] and "1.00750e-09 0.7000" in sources["vquqqp"]
    # column line 0 rises at the third code
    assert "1.99250e-09 0.0000" in sources["vql0"] and "2.00750e-09 0.7000" in sources["vql0"]
    assert lines[-1].startswith("xqpi ckip ckin ckqp ckqn ql0 ") and lines[-1].endswith(" vbn oqp oqn vddpi 0 pi_mixer_core")


def test_steered_core_levels_match_the_unit_count():
    for code in range(128):
        levels = pi.core_levels(code)
        q_units, i_negative, q_negative = pi.decode(code)
        assert pi.core_units_on_q(levels) == q_units
        assert (levels["polin"], levels["polqn"]) == (i_negative, q_negative)
    assert [pi.decode(code)[0] for code in (0, 16, 31, 32, 33, 63, 64)] == [0, 16, 31, 32, 31, 1, 0]


def test_code_steps_wrap_the_short_way():
    assert pi.code_steps([127, 0, 127, 16]) == [0, 1, -1, 17]
    times = pi.edge_times([31, 32, 31], 1e-9, 3)
    assert np.diff(times[1:]) == pytest.approx([3 * pi.PERIOD + pi.CODE_TIME, 3 * pi.PERIOD - pi.CODE_TIME], abs=1e-18)


# varactors with their selects held

BANK = """.subckt other a b
R1 a b 1k
.ends other
.subckt varactor_bank node vctrl vrdac k0 k1 k2 k3 vdd vss
{inverters}
Cc0 node gate0 '28f*cap_scale'
Ntcp0 plate0 kb0 vctrl vdd pmos_lvt nfin=8 l=20n
Ntrn0 plate0 kb0 vrdac vss nmos_lvt nfin=1 l=20n
Cw_kb0 kb0 vss '0.15f*cap_scale*wire_scale'
.ends varactor_bank
"""
INVERTERS = "\n".join(f"Nkinv{bit}{kind} kb{bit} k{bit} {rail} {rail} {model} nfin=1 l=20n"
                      for bit in range(4) for kind, rail, model in (("p", "vdd", "pmos_lvt"), ("n", "vss", "nmos_lvt")))


def test_held_varactors_drop_the_select_inverters():
    lines = pi.held_varactors(BANK.format(inverters=INVERTERS)).splitlines()
    assert lines[0] == ".subckt varactor_bank_held node vctrl vrdac k0 k1 k2 k3 vdd vss"
    assert lines[-1] == ".ends varactor_bank_held"
    assert not any(line.lower().startswith("nkinv") for line in lines)
    assert [line for line in lines if line.startswith("vkb")] == [f"vkb{bit} kb{bit} vss 0" for bit in range(4)]
    assert "Ntcp0 plate0 kb0 vctrl vdd pmos_lvt nfin=8 l=20n" in lines
    assert "R1 a b 1k" not in lines


@pytest.mark.parametrize("text", [
    "",
    BANK.format(inverters=INVERTERS).replace("varactor_bank node", "varactor_bank node extra"),
    BANK.format(inverters=INVERTERS.replace("Nkinv3n kb3 k3", "Nkinv3n kb3 k2")),
    BANK.format(inverters=INVERTERS.replace("Nkinv2p kb2", "Nkinv2p kbx")),
    BANK.format(inverters="\n".join(INVERTERS.splitlines()[:-1])),
    BANK.format(inverters=INVERTERS + "\n+ nfin=2"),
])
def test_held_varactors_refuse_another_bank(text):
    with pytest.raises(ValueError):
        pi.held_varactors(text)
