import re

import numpy as np
import pytest

from brickslice import ROOT
from brickslice.sim import spice
from brickslice.study import estimate, record
from brickslice.study.estimate import EstimateError

NODES = ("mx", "mf")
OMEGAS = (1e6, 2e6)
GM, G, C = 40e-6, 8e-6, 20e-15
TABLE = ROOT / "doc" / "study_tau.md"
CORNER = "tt_0p60V_27C"


def pair(gm=GM, g=G, c=C, miller=0.0):
    """Two inverters head to tail: the current out of each node is g v + gm v_other."""
    conductance = np.array([[g, gm], [gm, g]])
    capacitance = np.array([[c + miller, -miller], [-miller, c + miller]])
    return conductance, capacitance


def admittances(conductance, capacitance):
    return [conductance + 1j * omega * capacitance for omega in OMEGAS]


# the solver

def test_pair_tau():
    network = estimate.split(admittances(*pair()), OMEGAS, NODES)
    assert estimate.solve(network).tau == pytest.approx(C / (GM - G), rel=1e-9)


def test_pair_with_miller_capacitance():
    network = estimate.split(admittances(*pair(miller=5e-15)), OMEGAS, NODES)
    assert estimate.solve(network).tau == pytest.approx((C + 2 * 5e-15) / (GM - G), rel=1e-9)


def test_pair_hand_estimate():
    network = estimate.split(admittances(*pair(miller=5e-15)), OMEGAS, NODES)
    assert estimate.hand(network, GM) == pytest.approx((C + 4 * 5e-15) / (GM - G), rel=1e-9)


def test_hand_estimate_without_gain():
    network = estimate.split(admittances(*pair()), OMEGAS, NODES)
    with pytest.raises(EstimateError, match="does not exceed"):
        estimate.hand(network, G / 2)


@pytest.mark.parametrize("gm", [G / 2, G], ids=["gm below g", "gm equal to g"])
def test_no_positive_eigenvalue(gm):
    network = estimate.split(admittances(*pair(gm=gm)), OMEGAS, NODES)
    with pytest.raises(EstimateError, match="no positive eigenvalue"):
        estimate.solve(network)


def test_just_past_no_gain():
    network = estimate.split(admittances(*pair(gm=G * 1.01)), OMEGAS, NODES)
    assert estimate.solve(network).tau == pytest.approx(C / (0.01 * G), rel=1e-6)


def hidden(pole):
    """The pair with its critical node behind a resistor to a hidden node of its own: the admittance
    at the two outer nodes is G + jwC only well below the hidden pole."""
    resistance = 10e3
    capacitance = 1 / (pole * resistance)
    conductance, outer = pair()
    full_g = np.zeros((3, 3))
    full_g[:2, :2] = conductance
    full_g[0, 0] += 1 / resistance
    full_g[0, 2] = full_g[2, 0] = -1 / resistance
    full_g[2, 2] = 1 / resistance
    full_c = np.zeros((3, 3))
    full_c[:2, :2] = outer
    full_c[2, 2] = capacitance
    matrices = []
    for omega in OMEGAS:
        full = full_g + 1j * omega * full_c
        matrices.append(full[:2, :2] - np.outer(full[:2, 2], full[2, :2]) / full[2, 2])
    return matrices


def test_frequency_near_a_pole():
    with pytest.raises(EstimateError, match="too close to a pole"):
        estimate.split(hidden(pole=OMEGAS[1]), OMEGAS, NODES)


def test_frequency_well_below_a_pole():
    estimate.split(hidden(pole=1e6 * OMEGAS[1]), OMEGAS, NODES)


@pytest.mark.parametrize("change", ["nan", "shape", "one frequency", "zero frequency"])
def test_garbled_admittances(change):
    matrices, omegas = admittances(*pair()), OMEGAS
    if change == "nan":
        matrices[0][1, 0] = complex("nan")
    elif change == "shape":
        matrices[1] = matrices[1][:1, :]
    elif change == "one frequency":
        matrices, omegas = matrices[:1], omegas[:1]
    else:
        omegas = (0.0, OMEGAS[1])
    with pytest.raises(EstimateError):
        estimate.split(matrices, omegas, NODES)


def test_singular_capacitance():
    conductance, capacitance = pair()
    capacitance[1, :] = capacitance[:, 1] = 0
    network = estimate.split(admittances(conductance, capacitance), OMEGAS, NODES)
    with pytest.raises(EstimateError, match="singular"):
        estimate.solve(network)


# missing AC output

class Session:
    """Answers every AC run without the currents of one source."""

    def __init__(self, text, folder, label):
        self.label = label

    def run(self, commands):
        keys = [re.search(r"bsres (\S+)", command).group(1) for command in commands if "bsres" in command]
        return {key: 1e-9 for key in keys if not key.endswith("_mf")}

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass


def test_missing_ac_output(monkeypatch, tmp_path):
    monkeypatch.setattr(estimate, "Session", Session)
    corner = spice.Corner(CORNER, "tt", 0.6, 27.0)
    with pytest.raises(spice.SpiceError, match="no result for re_mf"):
        estimate.admittances(corner, tmp_path / "n.spice", ["clk", "d", "q", "vdd", "vss", "mf", "mx"],
                             ["q", "mf", "mx"], {"q": 0.3, "mf": 0.3, "mx": 0.3}, OMEGAS, None, tmp_path, "test")


# the slave's input gate

LINES = ["X0 mf mx VSS VSS sg13_lv_nmos w=0.64u l=0.13u",
         "X1 sx cp mf VSS sg13_lv_nmos w=0.64u l=0.13u",
         "X2 mf cn sx VDD sg13_lv_pmos w=0.84u l=0.13u",
         "X3 Q sx VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
         "C0 sx VSS 0.2f"]


def test_gate_forms():
    assert estimate.variant(LINES, "gate") == LINES
    assert estimate.variant(LINES, "open") == [LINES[0], LINES[3], LINES[4]]
    assert estimate.variant(LINES, "short") == [LINES[0], "X3 Q mf VSS VSS sg13_lv_nmos w=0.74u l=0.13u",
                                                 "C0 mf VSS 0.2f"]


def test_gate_forms_without_gate():
    with pytest.raises(EstimateError, match="no device between"):
        estimate.variant([LINES[0], LINES[3]], "open")
    with pytest.raises(EstimateError, match="no gate form"):
        estimate.variant(LINES, "half")


# the forward inverter

def test_forward_devices(tmp_path):
    path = tmp_path / "dff.spice"
    path.write_text("\n".join([".subckt bs_dff_x1 CLK D Q VDD VSS", "X7 mf mx VDD VDD sg13_lv_pmos w=0.84u l=0.13u",
                               *LINES, ".ends", ""]))
    assert estimate.forward_devices(path) == [("x7", "sg13_lv_pmos"), ("x0", "sg13_lv_nmos")]


@pytest.mark.parametrize("extra", [[], ["X8 VDD mx mf VDD sg13_lv_nmos w=0.64u l=0.13u"]], ids=["one", "two nmos"])
def test_forward_devices_not_an_inverter(tmp_path, extra):
    path = tmp_path / "dff.spice"
    path.write_text("\n".join([".subckt bs_dff_x1 CLK D Q VDD VSS", *LINES, *extra, ".ends", ""]))
    with pytest.raises(EstimateError, match="not an NMOS and a PMOS"):
        estimate.forward_devices(path)


# the bracket on the extracted flip-flop

def table_figures(corner):
    """The fitted tau of a corner and the netlist hash from the committed study table."""
    text = TABLE.read_text()
    rows = re.findall(rf"^\| {corner} \| ([0-9.e+-]+) \| (rise|fall) \| ", text, re.MULTILINE)
    digest = re.search(r"\| `([0-9a-f]{64})` \|", text)
    assert len(rows) == 1 and digest, f"{TABLE} has no larger tau of {corner} or no netlist hash"
    return float(rows[0][0]) * 1e-9, digest.group(1)


def test_gate_bracket(extracted_flop):
    fitted, digest = table_figures(CORNER)
    assert record.netlist_hash(extracted_flop, estimate.CELL) == digest, \
        f"{TABLE} was made from another netlist; run make study views"
    corner = spice.corner_named(CORNER)
    folder = ROOT / "build" / "test_estimate"
    taus = {form: estimate.estimate(corner, extracted_flop, folder, 6e-9, form=form).tau for form in estimate.FORMS}
    assert taus["open"] < taus["gate"] < taus["short"]
    assert taus["open"] < fitted < taus["short"]
