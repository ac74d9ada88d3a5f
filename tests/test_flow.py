"""Flow report parsing"""

import pytest

from rowlock import flow

ASYNC_PATH = """Startpoint: reset_sync.rst_sync_n$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk_word)
Endpoint: loop.pie[4]$_DFFE_NN1P_
          (recovery check against rising-edge clock clk_word')
Path Group: asynchronous
Path Type: {kind}

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                          0.00    0.00   clock clk_word (rise edge)
                                477.90   data arrival time
-----------------------------------------------------------------------------
                               1101.61   data required time
                               -477.90   data arrival time
-----------------------------------------------------------------------------
                                {slack}   slack (MET)
"""

WORD_PATH = """Startpoint: loop.tracking$_DFF_NN0_
            (rising edge-triggered flip-flop clocked by clk_word')
Endpoint: loop.pie[5]$_DFFE_NN0P_
          (rising edge-triggered flip-flop clocked by clk_word')
Path Group: clk_word
Path Type: {kind}

Fanout     Cap    Slew   Delay    Time   Description
-----------------------------------------------------------------------------
                        984.00  984.00   clock clk_word' (rise edge)
                               3154.22   data arrival time
-----------------------------------------------------------------------------
                               3106.75   data required time
                               -3154.22   data arrival time
-----------------------------------------------------------------------------
                                {slack}   slack ({verdict})
"""


def path(template, kind, slack):
    verdict = "VIOLATED" if slack.startswith("-") else "MET"
    return template.format(kind=kind, slack=slack, verdict=verdict)


def report(setup=None, hold=None, units="time 1ps", late="1.05000", early="0.95000", kept=None, drop=()):
    setup = setup if setup is not None else path(ASYNC_PATH, "max", "623.70") + "\n" + path(WORD_PATH, "max", "47.46")
    hold = hold if hold is not None else path(WORD_PATH, "min", "12.50") + "\n" + path(ASYNC_PATH, "min", "80.25")
    kept = kept if kept is not None else "rise 35\nhold 35\nfall 35"
    parts = {
        "units": f" {units}\n capacitance 1fF\n resistance 1kohm",
        "derate": f"late {late}\nearly {early}\nregisters 410",
        "setup": setup,
        "hold": hold,
        "kept": kept,
        "end": "",
    }
    return "".join(f"== {name} ==\n{text}\n" for name, text in parts.items() if name not in drop)


def test_known_report_gives_known_figures():
    print("worst setup 47.46 ps on clk_word, worst hold 12.50 ps, derate 5%")
    figures = flow.parse_corner(report())
    assert figures["setup"] == {"start": "loop.tracking$_DFF_NN0_", "end": "loop.pie[5]$_DFFE_NN0P_",
                                "slack_ns": pytest.approx(0.04746)}
    assert figures["hold"]["slack_ns"] == pytest.approx(0.0125)
    assert figures["hold"]["end"] == "loop.pie[5]$_DFFE_NN0P_"
    assert figures["derate_percent"] == pytest.approx(5.0)
    assert figures["kept"] == {"rise": 35, "hold": 35, "fall": 35}


def test_time_unit_is_read_not_assumed():
    print("the same numbers in ns are a thousand times larger")
    assert flow.parse_corner(report(units="time 1ns"))["setup"]["slack_ns"] == pytest.approx(47.46)
    with pytest.raises(flow.FlowError):
        flow.parse_corner(report(units="time 1fs"))


@pytest.mark.parametrize("first, second", [("-12.30", "35.00"), ("35.00", "-12.30")])
def test_worst_setup_path_in_both_orders(first, second):
    print(f"setup slacks {first} and {second} ps in that order")
    setup = path(ASYNC_PATH, "max", first) + "\n" + path(WORD_PATH, "max", second)
    worst = flow.parse_corner(report(setup=setup))["setup"]
    assert worst["slack_ns"] == pytest.approx(-0.0123)
    assert worst["start"] == ("reset_sync.rst_sync_n$_DFF_PN0_" if first == "-12.30" else "loop.tracking$_DFF_NN0_")


@pytest.mark.parametrize("first, second", [("4.00", "9.50"), ("9.50", "4.00")])
def test_worst_hold_path_in_both_orders(first, second):
    print(f"hold slacks {first} and {second} ps in that order")
    hold = path(WORD_PATH, "min", first) + "\n" + path(ASYNC_PATH, "min", second)
    assert flow.parse_corner(report(hold=hold))["hold"]["slack_ns"] == pytest.approx(0.004)


@pytest.mark.parametrize("late, early, percent", [("1.05000", "0.97000", 3.0), ("1.02000", "0.95000", 2.0),
                                                   ("1.10000", "0.90000", 10.0)])
def test_derate_is_the_smaller_side(late, early, percent):
    print(f"late {late} and early {early} give {percent}%")
    assert flow.parse_corner(report(late=late, early=early))["derate_percent"] == pytest.approx(percent)


@pytest.mark.parametrize("name", ["units", "derate", "setup", "hold", "kept", "end"])
def test_missing_section_fails(name):
    print(f"a report without its {name} section")
    with pytest.raises(flow.FlowError):
        flow.parse_corner(report(drop=(name,)))


@pytest.mark.parametrize("change", [
    {"setup": path(WORD_PATH, "max", "4o.2")},
    {"hold": path(WORD_PATH, "min", "nan")},
    {"late": "1.o5"},
    {"early": ""},
    {"kept": "rise 35\nhold many\nfall 35"},
    {"kept": "rise 35\nfall 35"},
    {"setup": "No paths found."},
    {"hold": path(WORD_PATH, "min", "3.00").replace("slack (MET)", "")},
    {"units": "capacitance 1fF"},
])
def test_garbled_report_fails(change):
    print(f"a report with {sorted(change)} garbled")
    with pytest.raises(flow.FlowError):
        flow.parse_corner(report(**change))


def test_repeated_section_fails():
    print("two setup sections")
    with pytest.raises(flow.FlowError):
        flow.parse_corner("== setup ==\n" + report())


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 188 violations.
[INFO DRT-0199]   Number of violations = 188.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
Total wire length = 5216 um.
"""


def test_route_violations_are_those_of_the_last_iteration():
    print("188 after the first iteration, then 0 and 3")
    assert flow.route_violations(ROUTE_LOG.format(last=0)) == 0
    assert flow.route_violations(ROUTE_LOG.format(last=3)) == 3


@pytest.mark.parametrize("text", ["Total wire length = 5216 um.\n", ROUTE_LOG.format(last="x"),
                                  ROUTE_LOG.format(last="2.5")])
def test_route_log_without_a_count_fails(text):
    print("a routing log with no count, or a count that is not a whole number")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


STAT = """=== rowlock_logic ===

        +----------Count including submodules.
        |        +-Area including submodules.
        |        |
     2136  286.147 cells
       91    7.961   AND2x2_ASAP7_75t_R

   Chip area for module '\\rowlock_logic': 286.147080
"""


def test_synthesis_statistics():
    print("2136 cells and 286.1 um2")
    assert flow.synth_cells(STAT) == (2136, pytest.approx(286.14708))
    with pytest.raises(flow.FlowError):
        flow.synth_cells(STAT.replace("cells", "gates"))
    with pytest.raises(flow.FlowError):
        flow.synth_cells(STAT.replace("286.147080", "many"))


def test_final_cells_from_metrics():
    print("final count and area from the finish metrics")
    metrics = {"finish__design__instance__count__stdcell": 2701, "finish__design__instance__area__stdcell": 331.2}
    assert flow.final_cells(metrics) == (2701, pytest.approx(331.2))
    with pytest.raises(flow.FlowError):
        flow.final_cells({"finish__design__instance__count__stdcell": 2701})
    with pytest.raises(flow.FlowError):
        flow.final_cells(dict(metrics, finish__design__instance__area__stdcell="N/A"))


def netlist(bits, outcomes=flow.OUTCOMES, connected=True):
    lines = []
    for outcome in outcomes:
        for bit in range(bits):
            lines.append(f"  wire \\loop.{outcome}[{bit}] ;")
            if connected:
                lines.append(f"  AND2x2_ASAP7_75t_R _{bit}_ (.A(a), .B(b), .Y(\\loop.{outcome}[{bit}] ));")
    return "\n".join(lines)


def test_kept_nets_in_the_netlist():
    print("all 35 bits of each outcome, then one outcome short, then declared but unconnected")
    flow.check_kept(flow.kept_in_netlist(netlist(35)), "netlist")
    with pytest.raises(flow.FlowError):
        flow.check_kept(flow.kept_in_netlist(netlist(35, outcomes=("rise", "fall"))), "netlist")
    with pytest.raises(flow.FlowError):
        flow.check_kept(flow.kept_in_netlist(netlist(34)), "netlist")
    with pytest.raises(flow.FlowError):
        flow.check_kept(flow.kept_in_netlist(netlist(35, connected=False)), "netlist")


def test_kept_counts_from_the_routed_design():
    print("a routed design that lost the hold outcome")
    with pytest.raises(flow.FlowError):
        flow.check_kept(flow.parse_corner(report(kept="rise 35\nhold 0\nfall 35"))["kept"], "routed design")
