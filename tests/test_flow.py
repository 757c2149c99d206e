import shutil
from pathlib import Path

import pytest

from flow import figures as flow_figures
from flow.figures import FlowError, figures
from flow.spice_netlist import NetlistError, port_order, read_cdl, read_spef_caps, subcircuit

CASES = Path(__file__).parent / "cases" / "flow"
CDL = (CASES / "gates.cdl").read_text()
VERILOG = (CASES / "gates.v").read_text()
SPEF = (CASES / "gates.spef").read_text()
SUPPLIES = {"VDD": "DVDD", "VSS": "VSS"}
STEP = Path("sky130hd", "stadac_decoder", "base")


def convert(cdl=CDL, verilog=VERILOG, caps=None, supplies=SUPPLIES):
    return subcircuit(read_cdl(cdl), port_order(verilog), supplies, caps)


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


def loads(text):
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cwire")}


# SPICE NETLIST

def test_ports_put_supplies_first_then_the_module_order_with_buses_from_bit_zero():
    assert ".subckt top DVDD VSS A0 A1 Q" in convert().splitlines()


def test_the_routed_netlist_keeps_its_pin_order_under_its_own_name():
    text = convert()
    assert ".subckt top_routed a[0] a[1] q VSS VDD" in text.splitlines()
    assert instance(text, "Xrouted") == ["Xrouted", "A0", "A1", "Q", "VSS", "DVDD", "top_routed"]


def test_continued_lines_are_joined_and_comments_left_out():
    text = convert()
    assert instance(text, "Xgate$two")[-1] == "cell_nand"
    assert "BUSDELIMITER" not in text


def test_wire_loads_come_from_the_spef_in_farads_and_a_port_net_takes_the_port_name():
    text = convert(caps=read_spef_caps(SPEF))
    assert loads(text) == pytest.approx({"odd\\[0\\]": 2e-15, "a[0]": 1.5e-15, "high": 0.5e-15, "q": 4e-15,
                                         "a[1]": 1e-15})
    assert all(line.split()[2] == "VSS" for line in text.splitlines() if line.startswith("Cwire"))


def test_a_spef_net_that_the_netlist_lacks_fails():
    with pytest.raises(NetlistError, match="high"):
        convert(CDL.replace("high", "tie_high"), caps=read_spef_caps(SPEF))


def test_a_spef_without_its_unit_fails():
    with pytest.raises(NetlistError, match="C_UNIT"):
        read_spef_caps(SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_a_spef_net_outside_its_name_map_fails():
    with pytest.raises(NetlistError, match="name map"):
        read_spef_caps(SPEF.replace("*D_NET *3 0.0005", "*D_NET *9 0.0005"))


def test_a_netlist_without_its_supply_pins_fails():
    with pytest.raises(NetlistError, match="supply pin"):
        convert(supplies={"VPWR": "DVDD", "VSS": "VSS"})


def test_a_pin_missing_from_the_module_header_fails():
    with pytest.raises(NetlistError, match="q"):
        convert(verilog=VERILOG.replace("module top (a, VSS, VDD, q);", "module top (a, VSS, VDD);"))


@pytest.mark.parametrize("garbled", [
    CDL.replace(".ENDS top", ""),
    CDL + ".SUBCKT other a\n.ENDS other\n",
    CDL.replace(".SUBCKT top a[0] a[1] q VSS\n+ VDD", ".SUBCKT top"),
])
def test_a_garbled_cdl_fails(garbled):
    with pytest.raises(NetlistError):
        read_cdl(garbled)


def test_the_command_writes_the_subcircuit_and_fails_without_writing_on_a_bad_input(tmp_path):
    from flow.spice_netlist import main

    output = tmp_path / "gates.sp"
    main([str(CASES / "gates.cdl"), str(CASES / "gates.v"), str(output), "--spef", str(CASES / "gates.spef"),
          "--supply", "VDD=DVDD", "--supply", "VSS=VSS"])
    assert ".subckt top DVDD VSS A0 A1 Q" in output.read_text().splitlines()
    output.unlink()
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / "gates.cdl"), str(CASES / "gates.v"), str(output), "--spef", str(tmp_path / "none.spef"),
              "--supply", "VDD=DVDD", "--supply", "VSS=VSS"])
    assert stop.value.code == 1 and not output.exists()


# FLOW FIGURES

ROUTE = '{"detailedroute__route__drc_errors": 2, "detailedroute__route__wirelength": 880}'
DRC = "<report-database><categories/><items><item><category>'m1.1'</category></item></items></report-database>"
CLEAN_DRC = "<report-database><categories/><items></items></report-database>"


def timing(setup, hold, slews=0):
    return (f"Startpoint: d[0]\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\nmax_slew_violations = {slews}\n"
            "max_capacitance_violations = 0\nmax_fanout_violations = 0\n")


def test_the_figures_of_a_recorded_run():
    assert flow_figures.folder_figures(CASES / "run") == {"violations": 0, "setup_slack_ns": 19.4954,
                                                          "hold_slack_ns": 0.2384}


def test_the_command_prints_bare_figure_lines(capsys):
    flow_figures.main([str(CASES / "run")])
    assert capsys.readouterr().out.splitlines() == ["violations = 0", "setup_slack_ns = 19.4954",
                                                     "hold_slack_ns = 0.2384"]


@pytest.mark.parametrize("missing", ["timing_fast.log", "final.log", f"logs/{STEP}/5_2_route.json",
                                     f"reports/{STEP}/6_drc.lyrdb"])
def test_a_missing_report_is_an_error_exit_and_prints_no_figure(tmp_path, capsys, missing):
    shutil.copytree(CASES / "run", tmp_path / "run")
    (tmp_path / "run" / missing).unlink()
    with pytest.raises(SystemExit) as stop:
        flow_figures.main([str(tmp_path / "run")])
    printed = capsys.readouterr().out.splitlines()
    assert stop.value.code == 1
    assert len(printed) == 1 and printed[0].startswith("Error: flow:") and Path(missing).name in printed[0]


def test_worst_slack_of_either_corner_in_both_orders():
    for slow, fast in ((19.5, 22.6), (22.6, 19.5)):
        values = figures({"slow": timing(slow, 0.43), "fast": timing(fast, 0.24)}, "antenna_violations = 0",
                         ROUTE, CLEAN_DRC)
        assert values["setup_slack_ns"] == 19.5
        assert values["hold_slack_ns"] == 0.24
    values = figures({"slow": timing(-0.2, 0.3), "fast": timing(0.4, -0.1)}, "antenna_violations = 0", ROUTE,
                     CLEAN_DRC)
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (-0.2, -0.1)


def test_violations_of_every_kind_add_up():
    values = figures({"slow": timing(1, 1, slews=3), "fast": timing(1, 1)}, "antenna_violations = 4", ROUTE, DRC)
    assert values["violations"] == 2 + 1 + 4 + 3


@pytest.mark.parametrize("slow, antenna, route, drc", [
    (timing(1, 1).replace("hold_slack_ns = 1\n", ""), "antenna_violations = 0", ROUTE, CLEAN_DRC),
    (timing("INF", 1), "antenna_violations = 0", ROUTE, CLEAN_DRC),
    (timing(1, "1e+30"), "antenna_violations = 0", ROUTE, CLEAN_DRC),
    (timing(1, "n/a"), "antenna_violations = 0", ROUTE, CLEAN_DRC),
    (timing(1, 1) + "setup_slack_ns = 3\n", "antenna_violations = 0", ROUTE, CLEAN_DRC),
    (timing(1, 1, slews=1.5), "antenna_violations = 0", ROUTE, CLEAN_DRC),
    ("Warning: There are 20 output ports missing set_output_delay.\n" + timing(1, 1), "antenna_violations = 0",
     ROUTE, CLEAN_DRC),
    (timing(1, 1), "", ROUTE, CLEAN_DRC),
    (timing(1, 1), "antenna_violations = 0", '{"detailedroute__route__wirelength": 880}', CLEAN_DRC),
    (timing(1, 1), "antenna_violations = 0", '{"detailedroute__route__drc_errors": 2', CLEAN_DRC),
    (timing(1, 1), "antenna_violations = 0", ROUTE, "<report-database><items>"),
    (timing(1, 1), "antenna_violations = 0", ROUTE, "<report-database></report-database>"),
])
def test_a_garbled_report_fails(slow, antenna, route, drc):
    with pytest.raises(FlowError):
        figures({"slow": slow, "fast": timing(1, 1)}, antenna, route, drc)


def test_no_timed_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        figures({}, "antenna_violations = 0", ROUTE, CLEAN_DRC)
