# ==============================================================================
# test_flow_figures.py: the flow's slack and violation figures
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def corner_text(corner, setup, hold, electrical=0, antennas=0):
    return "\n".join([
        f"figure {corner} setup_ns = {setup}",
        f"figure {corner} hold_ns = {hold}",
        f"figure {corner} endpoints = 34",
        f"figure {corner} electrical = {electrical}",
        f"figure {corner} unplaced = 0",
        f"figure {corner} unrouted = 0",
        f"figure {corner} antennas = {antennas}",
    ])


def run_main(capsys, slow="flow_slow.log", fast="flow_fast.log",
             route="flow_route.log", drc="flow_drc.rpt"):
    status = figures.main(["--route-log", str(CASES / route), "--drc", str(CASES / drc),
                           str(CASES / slow), str(CASES / fast)])
    return status, capsys.readouterr()


# ---- Known answers -----------------------------------------------------------

def test_known_answer(capsys):
    status, out = run_main(capsys)
    assert status == 0
    assert out.out.splitlines() == [
        "slack_slow_ns = 0.3092",
        "slack_fast_ns = -0.0250",
        "violations = 5",
    ]


def test_worst_of_setup_and_hold_in_both_orders():
    route = "Number of violations = 0."
    for setup, hold, worst in ((0.40, 0.12, 0.12), (0.12, 0.40, 0.12), (-1.5, 0.2, -1.5)):
        logs = {"slow": corner_text("slow", setup, hold), "fast": corner_text("fast", hold, setup)}
        slow, fast, _ = figures.flow_figures(logs, route, "")
        assert slow == pytest.approx(worst, abs=1e-9)
        assert fast == pytest.approx(worst, abs=1e-9)


def test_router_count_takes_the_larger_in_both_orders():
    listed = case("flow_drc.rpt")
    assert figures.router_violations("Number of violations = 7.", listed) == 7
    assert figures.router_violations("Number of violations = 1.", listed) == 3
    assert figures.router_violations(case("flow_route.log"), "") == 3


def test_counts_add_up():
    logs = {"slow": corner_text("slow", 1.0, 1.0, electrical=1, antennas=2),
            "fast": corner_text("fast", 1.0, 1.0, electrical=4, antennas=2)}
    _, _, violations = figures.flow_figures(logs, "Number of violations = 3.", "")
    assert violations == 3 + 2 + 1 + 4


# ---- Inputs that must fail ---------------------------------------------------

@pytest.mark.parametrize("slow", ["flow_slow_garbled.log", "flow_slow_untimed.log",
                                  "flow_slow_cut.log", "flow_fast.log", "no_such.log"])
def test_bad_timing_log_fails(capsys, slow):
    status, out = run_main(capsys, slow=slow)
    assert status != 0
    assert out.out == ""


def test_missing_route_inputs_fail(capsys):
    for kwargs in ({"route": "no_such.log"}, {"drc": "no_such.rpt"}, {"route": "flow_drc.rpt"}):
        status, out = run_main(capsys, **kwargs)
        assert status != 0
        assert out.out == ""


def test_layouts_that_disagree_fail():
    logs = {"slow": corner_text("slow", 1.0, 1.0, antennas=0),
            "fast": corner_text("fast", 1.0, 1.0, antennas=1)}
    with pytest.raises(figures.FigureError):
        figures.flow_figures(logs, "Number of violations = 0.", "")


def test_figure_printed_twice_fails():
    text = corner_text("slow", 1.0, 1.0) + "\nfigure slow hold_ns = 2.0"
    with pytest.raises(figures.FigureError):
        figures.corner_figures(text, "slow")
