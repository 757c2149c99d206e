import shutil
from pathlib import Path

import pytest

from flow import figures as flow_figures
from flow.figures import FlowError, figures
from flow.spice_netlist import NetlistError, read_library, read_spef_caps, read_verilog, subcircuit

CASES = Path(__file__).parent / "cases" / "flow"
LIBRARY = (CASES / "cells.spice").read_text()
NETLIST = (CASES / "gates.v").read_text()
SPEF = (CASES / "gates.spef").read_text()
SUPPLIES = {"VDD": "DVDD", "VSS": "VSS"}
STEP = Path("sky130hd", "stadac_decoder", "base")


def convert(netlist=NETLIST, library=LIBRARY, caps=None):
    return subcircuit(read_verilog(netlist), read_library(library), SUPPLIES, caps)


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


# SPICE NETLIST

def test_pins_follow_the_library_order():
    text = convert()
    assert instance(text, "X_1_") == ["X_1_", "A0", "A1", "VSS", "VSS", "DVDD", "DVDD", "odd_0_", "cell_nand"]
    assert instance(text, "Xgate_two") == ["Xgate_two", "odd_0_", "high", "VSS", "VSS", "DVDD", "DVDD", "Q",
                                           "cell_nand"]


def test_ports_put_supplies_first_and_buses_from_bit_zero():
    assert ".subckt top DVDD VSS A0 A1 Q" in convert().splitlines()


def test_cells_without_devices_are_left_out_and_open_pins_get_their_own_node():
    text = convert()
    assert "FILLER" not in text
    tie = instance(text, "Xtie")
    assert tie[5] == "high" and tie[6] not in ("high", "VSS", "DVDD") and text.count(tie[6]) == 1


def test_a_cell_missing_from_the_library_fails():
    with pytest.raises(NetlistError, match="cell_nor"):
        convert(NETLIST.replace("cell_nand \\gate", "cell_nor \\gate"))


def test_a_pin_that_the_cell_lacks_fails():
    with pytest.raises(NetlistError, match="C"):
        convert(NETLIST.replace(".B(high)", ".C(high)"))


def test_an_open_supply_pin_fails():
    with pytest.raises(NetlistError, match="VGND"):
        convert(NETLIST.replace("cell_tie tie (.HI(high),\n    .VGND(VSS),", "cell_tie tie (.HI(high),\n    .VGND(),"))


def test_a_netlist_without_its_supply_ports_fails():
    with pytest.raises(NetlistError, match="supply port"):
        subcircuit(read_verilog(NETLIST), read_library(LIBRARY), {"VPWR": "DVDD", "VSS": "VSS"})


def test_an_assign_makes_one_node_named_after_the_port():
    netlist = NETLIST.replace(".Y(q)", ".Y(\\q[0]x )").replace(" wire high;", " wire high;\n wire \\q[0]x ;\n"
                                                              " assign q = \\q[0]x ;")
    spef = SPEF.replace("*4 q", "*4 q[0]x").replace("*D_NET *5 0.001", "*D_NET *5 0.001\n*D_NET *6 0.003")
    spef = spef.replace("*5 a[1]", "*5 a[1]\n*6 q")
    text = convert(netlist, caps=read_spef_caps(spef))
    assert instance(text, "Xgate_two")[-2] == "Q" and "q_0_x" not in text
    loads = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
    assert loads["Q"] == pytest.approx(7e-15)


def test_an_assign_between_two_ports_fails():
    with pytest.raises(NetlistError, match="both ports"):
        convert(NETLIST.replace(" wire high;", " wire high;\n assign q = a[0];"))


@pytest.mark.parametrize("garbled", [
    NETLIST.replace(" wire high;", " wire high;\n assign q = 1'b0;"),
    NETLIST.replace(" wire high;", " wire high;\n assign q = high = a[0];"),
    NETLIST.replace(".B(a[1]),", ".B(a[1]"),
    NETLIST.replace(".B(a[1]),", ".B(1'b0),"),
    NETLIST.replace("endmodule", ""),
    NETLIST.replace(" output q;", " output q"),
])
def test_a_garbled_netlist_fails(garbled):
    with pytest.raises(NetlistError):
        convert(garbled)


def test_a_garbled_library_fails():
    with pytest.raises(NetlistError):
        read_library(LIBRARY.replace(".ends\n.subckt cell_tie", ".subckt cell_tie"))


def test_wire_loads_come_from_the_spef_in_farads():
    text = convert(caps=read_spef_caps(SPEF))
    loads = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
    assert loads == pytest.approx({"odd_0_": 2e-15, "A0": 1.5e-15, "high": 0.5e-15, "Q": 4e-15, "A1": 1e-15})
    assert all(line.split()[2] == "VSS" for line in text.splitlines() if line.startswith("C"))


def test_a_net_without_capacitance_fails():
    with pytest.raises(NetlistError, match="high"):
        convert(caps=read_spef_caps(SPEF.replace("*D_NET *3 0.0005\n", "")))


def test_a_spef_without_its_unit_fails():
    with pytest.raises(NetlistError, match="C_UNIT"):
        read_spef_caps(SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_the_command_writes_the_subcircuit_and_fails_without_writing_on_a_bad_input(tmp_path):
    from flow.spice_netlist import main

    output = tmp_path / "gates.sp"
    main([str(CASES / "gates.v"), str(CASES / "cells.spice"), str(output), "--spef", str(CASES / "gates.spef"),
          "--supply", "VDD=DVDD", "--supply", "VSS=VSS"])
    assert ".subckt top DVDD VSS A0 A1 Q" in output.read_text().splitlines()
    output.unlink()
    with pytest.raises(SystemExit) as stop:
        main([str(CASES / "gates.v"), str(CASES / "cells.spice"), str(output), "--spef", str(tmp_path / "none.spef"),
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
