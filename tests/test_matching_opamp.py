import re

from measure.coupling import HAND_BOUNDS, LIMIT_UV, capacitances, paired_sums, read_sensitivities, report
from test_matching import ROOT, patched_extraction

EXTRACTED = ROOT / "build/extracted/opamp.spice"
SENSITIVITIES = ROOT / "tests/cases/pair_sensitivities.toml"
FAULT = "opamp_clock_beside_gp.patch"

# pairs that leave the core, with their sensitivity to clock coupling in uV per fF where one is known;
# the input chopper joins inp and inn to ga and gb, so they take the hand bound of ga and gb
LEAVING = {("inp", "inn"): HAND_BOUNDS["ga"], ("gp", "gn"): None, ("c1", "c1n"): None}

# gp, gn, c1 and c1n follow the load chopper and have no measured sensitivity, so their clock
# capacitances are held equal to a tenth of a femtofarad, which 10 um of clk beside one of them exceeds
CLOCK_MISMATCH_FF = 0.1


def core_nets(text):
    """The extraction with the core's own net names, as its extraction alone has them."""
    return re.sub(r"\bxcore_", "", text)


def leaving_problems(text):
    coupling = capacitances(text)
    problems, lines = [], []
    for (first, second), weight in LEAVING.items():
        difference = coupling.get(frozenset(("clk", first)), 0.0) - coupling.get(frozenset(("clk", second)), 0.0)
        line = f"{first}/{second:4} clk difference {difference:+.4f} fF"
        if weight is not None:
            line += f", {weight * difference:+.3f} uV"
            if abs(weight * difference) > LIMIT_UV:
                problems.append(f"{first}/{second}: {weight * difference:+.3f} uV of offset from clk")
        if abs(difference) > CLOCK_MISMATCH_FF:
            problems.append(f"{first}/{second}: clock capacitances differ by {difference:+.4f} fF")
        lines.append(line)
    return problems, "\n".join(lines)


def test_core_pairs_within_budget_in_opamp():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: make extract"
    result = paired_sums(core_nets(EXTRACTED.read_text()), read_sensitivities(SENSITIVITIES))
    table = report(result)
    print(table)
    assert max(abs(total) for total, _ in result.values()) <= LIMIT_UV, table


def test_pairs_leaving_the_core():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: make extract"
    problems, table = leaving_problems(EXTRACTED.read_text())
    print(table)
    assert not problems, problems


def test_clock_beside_gp_is_found(tmp_path):
    problems, table = leaving_problems(patched_extraction(tmp_path, FAULT, "opamp", drawn=("opamp",)))
    print(table)
    assert any(problem.startswith("gp/gn") for problem in problems), table
