from pathlib import Path

import pytest

from measure import MeasureError
from measure.coupling import LIMIT_UV, capacitances, main, paired_sums

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/coupling_core.spice"
MEASURED = {"s1": {"clk": 0.1}, "t1": {"clk": -0.05}, "f1": {"clk": -0.5}}


def test_known_sums():
    result = paired_sums(CASE.read_text(), MEASURED)
    # f1: clk rises, measured -0.5 uV/fF on 0.2 fF; phase1 rises and phase2 falls, hand bound 4.0 with clk's sign
    expected_f = -0.5 * 0.2 + (-4.0) * 0.2 + (-1) * (-4.0) * (-0.5)
    assert result[("f1", "f2")][0] == pytest.approx(expected_f)
    assert result[("ga", "gb")][0] == pytest.approx(0.0)
    # drive1 falls when clk rises; s1 has no hand bound, so its largest measured value stands in
    assert result[("s1", "s2")][0] == pytest.approx(-1 * 0.1 * 0.01)
    assert result[("t1", "t2")][0] == pytest.approx(-0.05 * -0.02)
    # a quiet net such as vdd adds nothing
    assert result[("m1", "m2")][0] == pytest.approx(0.0)


def test_capacitances_add_up_in_either_order():
    found = capacitances("C1 a b 1f\nC2 b a 2e-15\nR1 a b 1k\n")
    assert found[frozenset(("a", "b"))] == pytest.approx(3.0)


def test_missing_pair_net_fails():
    text = CASE.read_text().replace(" t2 ", " t3 ")
    with pytest.raises(MeasureError, match="no net t2"):
        paired_sums(text, MEASURED)


def test_no_clock_nets_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines()
                     if not (line.startswith("C") and ("clk" in line or "phase" in line)))
    with pytest.raises(MeasureError, match="no clk"):
        paired_sums(text, MEASURED)


def test_unread_value_fails():
    text = CASE.read_text().replace("0.30f", "0.30q")
    with pytest.raises(MeasureError, match="line 3"):
        paired_sums(text, MEASURED)


def test_pair_without_weight_fails():
    with pytest.raises(MeasureError, match="no sensitivity for s1"):
        paired_sums(CASE.read_text(), {"t1": {"clk": 0.1}})


def test_command_fails_over_the_limit(tmp_path, capsys):
    text = CASE.read_text().replace("Cw2 f1 xchfold_phase1 1.0e-15", "Cw2 f1 xchfold_phase1 2.0e-15")
    (tmp_path / "core.spice").write_text(text)
    (tmp_path / "sensitivities.toml").write_text('[sensitivity]\ns1 = {clk = 0.1}\nt1 = {clk = -0.05}\n'
                                                  'f1 = {clk = -0.5}\n')
    assert main([str(tmp_path / "core.spice"), str(tmp_path / "sensitivities.toml")]) == 1
    assert f"limit {LIMIT_UV} uV" in capsys.readouterr().out
