from pathlib import Path

import pytest

from tusmix import sar_flow
from tusmix.sar_flow import FlowError

CASES = Path(__file__).parent / "cases" / "sar_flow"


def log(name):
    return (CASES / name).read_text()


# routing violations

def test_clean_route_gives_zero():
    assert sar_flow.route_violations(CASES / "route_clean.json", CASES / "empty.rpt") == 0


def test_listed_violations_are_counted():
    assert sar_flow.route_violations(CASES / "route_two.json", CASES / "route_two.rpt") == 2


def test_count_against_listing_fails():
    with pytest.raises(FlowError, match="counts 0 routing violations"):
        sar_flow.route_violations(CASES / "route_clean.json", CASES / "route_two.rpt")


@pytest.mark.parametrize("metrics, report", [
    ("route_garbled.json", "empty.rpt"),
    ("missing.json", "empty.rpt"),
    ("report.json", "empty.rpt"),
    ("route_clean.json", "missing.rpt"),
    ("route_two.json", "routed.v"),
])
def test_bad_route_input_fails(metrics, report):
    with pytest.raises(FlowError):
        sar_flow.route_violations(CASES / metrics, CASES / report)


# slack

def test_hold_worse_than_setup():
    assert sar_flow.worst_slack(log("sta_hold_worse.log")) == pytest.approx(0.3117, abs=1e-6)


def test_setup_worse_than_hold():
    assert sar_flow.worst_slack(log("sta_setup_worse.log")) == pytest.approx(-0.25, abs=1e-6)


def test_limit_violations_are_read():
    assert sar_flow.limit_violations(log("sta_hold_worse.log")) == 0
    assert sar_flow.limit_violations(log("sta_setup_worse.log")) == 2


def test_dummy_loads_with_open_outputs_pass():
    assert sar_flow.check_annotation(log("sta_dummy_loads.log")) == ["clkload0/Y", "clkload1/Y"]
    assert sar_flow.worst_slack(log("sta_dummy_loads.log")) == pytest.approx(0.13, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("sta_routed_net_unannotated.log", "_123_/Y has no parasitics"),
    ("sta_dummy_load_with_net.log", "clkload0/Y drives a net"),
    ("sta_unconstrained.log", "unconstrained"),
    ("sta_garbled.log", "not a number"),
    ("sta_untimed.log", "nothing was timed"),
])
def test_bad_timing_log_fails(name, message):
    with pytest.raises(FlowError, match=message):
        sar_flow.worst_slack(log(name))


def test_annotation_count_against_listing_fails():
    text = log("sta_dummy_loads.log").replace("Found 2 unannotated", "Found 3 unannotated")
    with pytest.raises(FlowError, match="counts 3"):
        sar_flow.worst_slack(text)


@pytest.mark.parametrize("cut", ["Found 0 partially unannotated drivers.\n", "hold_slack = 0.3117\n"])
def test_missing_line_fails(cut):
    with pytest.raises(FlowError):
        sar_flow.worst_slack(log("sta_hold_worse.log").replace(cut, ""))


def test_partly_annotated_driver_fails():
    text = log("sta_hold_worse.log").replace("Found 0 partially", "Found 1 partially")
    with pytest.raises(FlowError, match="partly"):
        sar_flow.worst_slack(text)


# die

def test_die_figures():
    assert sar_flow.die_figures(CASES / "report.json") == (pytest.approx(6477.03), 188)


def test_die_figures_missing_fail():
    with pytest.raises(FlowError):
        sar_flow.die_figures(CASES / "route_clean.json")


# SPICE netlist

def netlist(verilog=None):
    texts = [log(name) for name in ("routed.v", "cells.spice", "cells.lib")]
    return sar_flow.spice_netlist(verilog or texts[0], *texts[1:])


def test_netlist_of_known_cells():
    assert netlist() == log("routed.spice")


@pytest.mark.parametrize("old, new, message", [
    (".D(cmp)", ".D(1'b0)", "tied to a constant"),
    (".D(cmp),\n", "", "input D"),
    ("sg13g2_tiehi", "sg13g2_tiehx", "does not hold"),
    ("input start;\n", "", "ports"),
    ("endmodule", "", "one module"),
])
def test_bad_netlist_fails(old, new, message):
    with pytest.raises(FlowError, match=message):
        netlist(log("routed.v").replace(old, new))
