# ---------------------------------------------------------------------------
# test_model_bench.py   settings and two-port of the model bench
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model  # noqa: E402
from channel import BenchError  # noqa: E402
from measure.icarus import simulate  # noqa: E402
from measure.ngspice import MeasureError  # noqa: E402

OMEGA = 2 * math.pi * model.PAIR_HZ


# ---------------------------------------------------------------------------
# Range from the environment
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("text, expected", [("0", 0), ("1", 1), (" 1\n", 1), ("1.0", 1), ("0.0", 0)])
def test_range_is_read(text, expected):
    assert model.range_setting({"SIGNOFF_RANGE30": text}) == expected


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_RANGE30": ""}, {"SIGNOFF_RANGE30": "2"},
                                     {"SIGNOFF_RANGE30": "high"}, {"SIGNOFF_RANGE30": "0.5"},
                                     {"SIGNOFF_RANGE30": "-1"}, {"SIGNOFF_RANGE30": "nan"},
                                     {"SIGNOFF_RANGE30": "1.01"}])
def test_missing_or_garbled_range_fails(environ):
    with pytest.raises(BenchError, match="SIGNOFF_RANGE30"):
        model.range_setting(environ)


# ---------------------------------------------------------------------------
# Two-port of the array
# ---------------------------------------------------------------------------
def currents(order):
    """Pair-run figures of an array whose cells are a, -b, c, d, e and f times
    1 uS, with node capacitances of 1, 2 and 3 pF."""
    values = {"x_ix_re": -0.1e-6, "x_ix_im": -OMEGA * 1e-12, "y_iy_re": -4e-6, "y_iy_im": -OMEGA * 2e-12,
              "y_ix_re": -2e-6, "x_iy_re": 3e-6}
    if order == 3:
        values.update({"in_ia_re": 5e-6, "a_ia_re": -6e-6, "a_ia_im": -OMEGA * 3e-12, "a_ix_re": 1e-6})
    else:
        values["in_ix_re"] = 1e-6
    return values


def test_channel_two_port():
    ratios = model.two_port(currents(2), 2e-6)
    assert ratios == pytest.approx({"gm1_ratio": 0.5, "gm2_ratio": -1.0, "gm3_ratio": 1.5, "g1_ratio": 0.05,
                                    "g4_ratio": 2.0, "c_node1": 1e-12, "c_node2": 2e-12})


def test_variant_two_port_takes_the_biquad_input_from_node_a():
    values = currents(3)
    values["in_ix_re"] = 9e-6
    ratios = model.two_port(values, 2e-6, model.variant(0))
    assert ratios["gm1_ratio"] == pytest.approx(0.5)
    assert ratios["gm5_ratio"] == pytest.approx(2.5)
    assert ratios["g3_ratio"] == pytest.approx(3.0)
    assert ratios["c_node3"] == pytest.approx(3e-12)
    assert ratios["c_node2"] == pytest.approx(2e-12)


@pytest.mark.parametrize("order, name", [(2, "y_ix_re"), (2, "y_iy_re"), (3, "a_ia_re"), (3, "x_iy_re")])
def test_two_port_with_a_wrong_sign_fails(order, name):
    values = currents(order)
    values[name] = -values[name]
    with pytest.raises(BenchError, match="wrong sign"):
        model.two_port(values, 2e-6, model.variant(0) if order == 3 else model.CHANNEL)


def test_two_port_with_a_missing_figure_fails():
    values = currents(3)
    del values["a_ia_im"]
    with pytest.raises(KeyError):
        model.two_port(values, 2e-6, model.variant(1))


# ---------------------------------------------------------------------------
# Decks of the variant
# ---------------------------------------------------------------------------
def test_range_drives_the_banks():
    assert "vr30   r30  0 {vdd*1}" in model.variant(1).range_drive()
    assert "vr30b  r30b 0 {vdd*0}" in model.variant(1).range_drive()
    assert "vr30   r30  0 {vdd*0}" in model.variant(0).range_drive()
    assert model.CHANNEL.range_drive() == ""


# ---------------------------------------------------------------------------
# Top-level parameters of an Icarus run
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("parameters, top", [({"FILTER_ORDER": "3; rm"}, "tb"), ({"ORDER-1": 3}, "tb"),
                                             ({"FILTER_ORDER": 3}, None)])
def test_bad_top_level_parameters_fail(tmp_path, parameters, top):
    with pytest.raises(MeasureError):
        simulate("bad", [ROOT / "model" / "aaf_core_model.sv"], tmp_path, (), top, parameters)


# ---------------------------------------------------------------------------
# Cs besides its whole units
# ---------------------------------------------------------------------------
def test_cs_beyond_units_holds_trim_and_plate_load():
    values = {"cs_whole_f": 8.1761e-12, "c_unit_f": 0.81205e-12}
    assert model.cs_beyond_units(values, 8) == pytest.approx(1.6797e-12, rel=1e-3)


@pytest.mark.parametrize("whole", [-8.1761e-12, 4.0e-12, 2 * 8.1761e-12])
def test_cs_beyond_units_refuses_a_wrong_sign_or_scale(whole):
    with pytest.raises(BenchError, match="beyond its 8 units"):
        model.cs_beyond_units({"cs_whole_f": whole, "c_unit_f": 0.81205e-12}, 8)


def test_cs_beyond_units_without_the_whole_cs_fails():
    with pytest.raises(BenchError, match="cs_whole_f not printed"):
        model.cs_beyond_units({"c_unit_f": 0.81205e-12}, 8)

