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
        q_units, i_negative, q_negative = pi.decode(code)
        weights = pi.core_weights(pi.core_levels(code))
        assert weights == ((32 - q_units) * (1 - 2 * i_negative), q_units * (1 - 2 * q_negative))
    assert [pi.decode(code)[0] for code in (0, 16, 31, 32, 33, 63, 64)] == [0, 16, 31, 32, 31, 1, 0]


def test_empty_bus_opens_both_polarity_switches():
    for code in (31, 32, 95, 96):
        levels = pi.core_levels(code)
        assert pi.bus_units(levels)[0] == 0 and levels["polip"] == levels["polin"] == 0
    for code in (0, 63, 64, 127):
        levels = pi.core_levels(code)
        assert pi.bus_units(levels)[1] == 0 and levels["polqp"] == levels["polqn"] == 0
    # every other code closes exactly one switch a bus
    for code in set(range(128)) - {0, 31, 32, 63, 64, 95, 96, 127}:
        levels = pi.core_levels(code)
        assert levels["polip"] + levels["polin"] == 1 and levels["polqp"] + levels["polqn"] == 1


def test_core_weights_refuse_a_loaded_bus_without_one_polarity():
    levels = pi.core_levels(5)
    with pytest.raises(ValueError):
        pi.core_weights(dict(levels, polip=0, polin=0))
    with pytest.raises(ValueError):
        pi.core_weights(dict(levels, polqp=1, polqn=1))


def test_tail_units_follow_the_code():
    assert pi.tail_units(0) == {"tip": 32, "tin": 0, "tqp": 0, "tqn": 0}
    assert pi.tail_units(31) == {"tip": 1, "tin": 0, "tqp": 31, "tqn": 0}
    assert pi.tail_units(33) == {"tip": 0, "tin": 1, "tqp": 31, "tqn": 0}
    assert pi.tail_units(100) == {"tip": 4, "tin": 0, "tqp": 0, "tqn": 28}


# headroom of the unit sources and pairs

CORE = """.subckt pi_mixer_core ckip ckin ckqp ckqn polip
+ vbn outp outn vdd vss
Nbr vbb vbn vss vss nmos_lvt nfin=24 l=40n
Nmd vbu vbu vss vss nmos_lvt nfin=48 l=40n
Nu00 u00 vbu vss vss nmos_lvt nfin=48 l=40n $ unit
Nsw n8 polip u00 vss nmos_slvt nfin=8 l=20n
Nri busi polip n8 vss nmos_slvt nfin=8 l=20n
Nrq busq polip nq vss nmos_slvt nfin=8 l=20n
Rf_gip ckip gip '3000*res_scale'
Rf_gin ckin gin '3000*res_scale'
Rf_gqp gqp ckqp '3000*res_scale'
Rf_gqn ckqn gqn '3000*res_scale'
Nip1 outn gip tip vss nmos_slvt nfin=96 l=20n
Nip2 outp gin tip vss nmos_slvt nfin=96 l=20n
Nin1 outp gip tin vss nmos_slvt nfin=96 l=20n
Nin2 outn gin tin vss nmos_slvt nfin=96 l=20n
Nqp1 outn gqp tqp vss nmos_slvt nfin=96 l=20n
Nqp2 outp gqn tqp vss nmos_slvt nfin=96 l=20n
Nqn1 outp gqp tqn vss nmos_slvt nfin=96 l=20n
Nqn2 outn gqn tqn vss nmos_slvt nfin=96 l=20n
.ends
"""


def test_core_devices_find_units_and_pairs():
    units, pairs = pi.core_devices(CORE.lower())
    assert units == [("nbr", "vbb", "vss"), ("nu00", "u00", "vss")]
    assert ("nip1", "outn", "tip") in pairs and ("nqp2", "outp", "tqp") in pairs and len(pairs) == 8


@pytest.mark.parametrize("text", [
    "",
    CORE.replace("pi_mixer_core", "pi_mixer_other"),
    CORE.replace("Nqn2 outn gqn tqn vss nmos_slvt nfin=96 l=20n\n", ""),
    CORE.replace("vbu vss vss", "vbx vss vss").replace("Nbr vbb vbn", "Nbr vbb vbx"),
    CORE.replace("+ vbn outp", "+ outp"),
])
def test_core_devices_refuse_another_core(text):
    with pytest.raises(ValueError):
        pi.core_devices(text.lower())


def test_headroom_vectors_name_the_table_deck_nodes():
    vectors = pi.headroom_vectors(CORE.lower())
    assert "v(xpi.u00)" in vectors and "v(xpi.tqn)" in vectors and "v(outp)" in vectors
    assert "@n.xpi.nu00[vdssat]" in vectors and "@n.xpi.nqn2[vdssat]" in vectors
    assert "v(xpi.busi)" in vectors and "v(xpi.busq)" in vectors
    with pytest.raises(ValueError):
        pi.headroom_vectors(CORE.lower().replace("nrq busq", "nrq busx"))


def headroom_case(low_a, low_b):
    time = np.linspace(0.0, 1e-9, 101)
    vds = {"a": np.full(101, 0.20), "b": np.full(101, 0.20)}
    vdsat = {"a": np.full(101, 0.10), "b": np.full(101, 0.10)}
    # a dip inside the second window, and one between the windows that must not count
    vds["a"][70] = low_a
    vds["b"][70] = low_b
    vds["a"][50] = vds["b"][50] = 0.0
    windows = [(0.0, 0.4e-9), (0.6e-9, 0.9e-9)]
    return time, vds, vdsat, windows


def test_worst_headroom_known_answer():
    time, vds, vdsat, windows = headroom_case(0.13, 0.16)
    worst, name, index = pi.worst_headroom(time, vds, vdsat, windows, [["a", "b"], ["a", "b"]])
    assert worst == pytest.approx(0.03, abs=1e-9) and (name, index) == ("a", 1)
    time, vds, vdsat, windows = headroom_case(0.16, 0.13)
    worst, name, index = pi.worst_headroom(time, vds, vdsat, windows, [["a", "b"], ["a", "b"]])
    assert worst == pytest.approx(0.03, abs=1e-9) and (name, index) == ("b", 1)


def test_worst_headroom_reads_only_active_devices():
    time, vds, vdsat, windows = headroom_case(0.05, 0.16)
    worst, name, _ = pi.worst_headroom(time, vds, vdsat, windows, [["a", "b"], ["b"]])
    assert worst == pytest.approx(0.06, abs=1e-9) and name == "b"


def test_worst_headroom_goes_negative_in_triode():
    time, vds, vdsat, windows = headroom_case(0.04, 0.16)
    worst, _, _ = pi.worst_headroom(time, vds, vdsat, windows, [["a"], ["a"]])
    assert worst == pytest.approx(-0.06, abs=1e-9)


@pytest.mark.parametrize("change", ["missing", "nan", "empty window", "nothing active"])
def test_worst_headroom_refuses_missing_or_garbled_input(change):
    time, vds, vdsat, windows = headroom_case(0.13, 0.16)
    active = [["a", "b"], ["a", "b"]]
    if change == "missing":
        del vdsat["b"]
    elif change == "nan":
        vds["a"][80] = np.nan
    elif change == "empty window":
        windows[1] = (2e-9, 3e-9)
    else:
        active = [[], []]
    with pytest.raises(ValueError):
        pi.worst_headroom(time, vds, vdsat, windows, active)


def test_code_steps_wrap_the_short_way():
    assert pi.code_steps([127, 0, 127, 16]) == [0, 1, -1, 17]
    times = pi.edge_times([31, 32, 31], 1e-9, 3)
    assert np.diff(times[1:]) == pytest.approx([3 * pi.PERIOD + pi.CODE_TIME, 3 * pi.PERIOD - pi.CODE_TIME], abs=1e-18)


# spacing of the four phases on the step deck's codes

SPACING_CODES = [31, 32, 33, 63, 63, 64, 63]


def spacing_case(delays, drifts):
    """Rising edges of the four phases with ck90 late by delays[k] and the next ck0 late by drifts[k] in window k."""
    times = pi.edge_times(SPACING_CODES, 2e-9, pi.STEP_CYCLES)
    windows = [(times[k + 1] - 0.75 * pi.PERIOD, times[k + 1] + 0.25 * pi.PERIOD) for k in range(len(delays))]
    ck0 = [0.1e-9]
    while ck0[-1] < times[-1] + 2 * pi.PERIOD:
        opening = ck0[-1]
        drift = sum(d for (lo, hi), d in zip(windows, drifts) if lo <= opening < hi)
        ck0.append(opening + pi.PERIOD + drift)
    ck0 = np.array(ck0)
    delay = np.array([sum(d for (lo, hi), d in zip(windows, delays) if lo <= edge < hi) for edge in ck0])
    edges = {"ck0": ck0, "ck90": ck0 + pi.PERIOD / 4 + delay, "ck180": ck0 + pi.PERIOD / 2,
             "ck270": ck0 + 0.75 * pi.PERIOD}
    return edges, times


def test_worst_spacing_known_answer():
    edges, times = spacing_case([1e-12] * 6, [0.0] * 6)
    worst, _, after_jump = pi.worst_spacing(edges, SPACING_CODES, times)
    assert worst == pytest.approx(1e-12, abs=1e-15)
    assert after_jump == pytest.approx(1e-12, abs=1e-15)


def test_worst_spacing_picks_the_worst_in_both_orders():
    edges, times = spacing_case([0.2e-12, 0.6e-12, 1.1e-12, 0.0, 0.3e-12, -0.4e-12], [0.0] * 6)
    assert pi.worst_spacing(edges, SPACING_CODES, times)[:2] == (pytest.approx(1.1e-12, abs=1e-15), 33)
    edges, times = spacing_case([0.2e-12, 1.1e-12, 0.6e-12, 0.0, 0.3e-12, -0.4e-12], [0.0] * 6)
    assert pi.worst_spacing(edges, SPACING_CODES, times)[:2] == (pytest.approx(1.1e-12, abs=1e-15), 32)
    edges, times = spacing_case([0.2e-12, 0.6e-12, 0.4e-12, 0.0, 0.3e-12, -1.3e-12], [0.0] * 6)
    assert pi.worst_spacing(edges, SPACING_CODES, times)[:2] == (pytest.approx(1.3e-12, abs=1e-15), 64)


def test_worst_spacing_reads_a_jump_apart():
    edges, times = spacing_case([0.2e-12, 0.6e-12, 0.4e-12, 3e-12, 0.3e-12, 0.1e-12], [0, 0, 0, 2e-12, 0, 0])
    worst, code, after_jump = pi.worst_spacing(edges, SPACING_CODES, times)
    assert worst == pytest.approx(0.6e-12, abs=1e-15) and code == 32
    assert after_jump == pytest.approx(3e-12, abs=1e-15)


@pytest.mark.parametrize("change", ["unsettled", "missing phase", "nan", "no edge in a window", "no settled code",
                                    "no jump"])
def test_worst_spacing_refuses_unsettled_missing_or_garbled_input(change):
    codes = SPACING_CODES
    drifts = [0.0, 0.0, 0.8e-12, 0.0, 0.0, 0.0] if change == "unsettled" else [0.0] * 6
    edges, times = spacing_case([0.5e-12] * 6, drifts)
    if change == "missing phase":
        del edges["ck270"]
    elif change == "nan":
        edges["ck90"][5] = np.nan
    elif change == "no edge in a window":
        lo = times[3] - 0.75 * pi.PERIOD
        edges["ck0"] = edges["ck0"][edges["ck0"] < lo]
    elif change == "no settled code":
        codes = SPACING_CODES[:1]
    elif change == "no jump":
        codes = [31, 32, 33, 32, 31, 32, 33]
    with pytest.raises(ValueError):
        pi.worst_spacing(edges, codes, times)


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
