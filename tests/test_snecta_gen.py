# =============================================================================
# test_snecta_gen.py : IP top from a routed netlist
# =============================================================================

import pytest

from analog import snecta_gen
from analog.snecta_gen import NetlistError

LIBERTY = """
library (kit) {
    cell ("sky130_fd_sc_hd__buf_2") {
        pin ("A") { direction : "input"; }
        pin ("X") { direction : "output"; }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("RESET_B") { direction : "input"; }
        pin ("Q") { direction : "output"; }
    }
}
"""

KIT_SPICE = """
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
"""


def routed(extra="", drop=None):
    """A routed-like netlist: one register, a buffer on every analog pin, one on cmp."""
    ports = snecta_gen.ANALOG_OUTPUTS
    lines = ["module sar_logic (clk, rst_n, cmp, sample, cmp_clk, set, bitp, bitn, code, valid);",
             "  input clk;", "  input rst_n;", "  input cmp;", "  output sample;", "  output cmp_clk;",
             "  output [8:0] set;", "  output [8:0] bitp;", "  output [8:0] bitn;", "  output [9:0] code;",
             "  output valid;", "  wire state;", "  wire \\net.in ;"]
    lines.append("  sky130_fd_sc_hd__buf_2 input1 (.A(cmp), .X(\\net.in ));")
    lines.append("  sky130_fd_sc_hd__dfrtp_1 \\reg[0]  (.CLK(clk), .D(\\net.in ), .RESET_B(rst_n), .Q(state));")
    for index, port in enumerate(ports):
        if port != drop:
            lines.append(f"  sky130_fd_sc_hd__buf_2 output{index} (.A(state), .X({port}));")
    lines.append(extra)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def parsed(text):
    _, declarations, instances = snecta_gen.parse_netlist(text)
    outputs = snecta_gen.output_pins(LIBERTY, sorted({instance["cell"] for instance in instances}))
    return declarations, instances, outputs


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_escaped_names_keep_their_terminating_space():
    _, instances, _ = parsed(routed())
    register = next(instance for instance in instances if instance["cell"].endswith("dfrtp_1"))
    assert snecta_gen.net_name(register["name"]) == "reg[0]"
    assert snecta_gen.emit(register["pins"]["D"]).endswith(" ")


def test_split_finds_every_driver_and_the_cmp_cell():
    _, instances, outputs = parsed(routed())
    drivers, fed = snecta_gen.split(instances, outputs)
    assert set(drivers) == set(snecta_gen.ANALOG_OUTPUTS)
    assert fed[0]["name"] == "input1" and fed[1] == "A"


def test_an_undriven_analog_pin_fails():
    _, instances, outputs = parsed(routed(drop="bitn[3]"))
    with pytest.raises(NetlistError, match="bitn"):
        snecta_gen.split(instances, outputs)


def test_an_analog_pin_read_inside_the_logic_fails():
    _, instances, outputs = parsed(routed(extra="  sky130_fd_sc_hd__buf_2 spy (.A(sample), .X(valid));"))
    with pytest.raises(NetlistError, match="sample"):
        snecta_gen.split(instances, outputs)


def test_an_assign_fails():
    with pytest.raises(NetlistError, match="assign"):
        snecta_gen.parse_netlist(routed(extra="  assign valid = state;"))


def test_an_unparsed_statement_fails():
    with pytest.raises(NetlistError, match="unparsed"):
        snecta_gen.parse_netlist(routed(extra="  always @(posedge clk) begin end"))


# ------------------------------------------------------------------------------
# SPEF and the SPICE top
# ------------------------------------------------------------------------------

SPEF = """*SPEF "IEEE 1481-1998"
*C_UNIT 1 PF
*NAME_MAP
*1 sample
*2 set\\[8\\]
*PORTS
*D_NET *1 0.0025
*END
*D_NET *2 0.0010
*END
"""


def test_spef_totals_are_read_in_farads():
    caps = snecta_gen.spef_capacitance(SPEF, ["sample", "set[8]"])
    assert caps["sample"] == pytest.approx(2.5e-15)
    assert caps["set[8]"] == pytest.approx(1.0e-15)


def test_a_net_missing_from_the_spef_fails():
    with pytest.raises(NetlistError, match="cmp"):
        snecta_gen.spef_capacitance(SPEF, ["sample", "cmp"])


def test_driving_cells_reach_sar_core_through_pin_links():
    _, instances, outputs = parsed(routed())
    drivers, fed = snecta_gen.split(instances, outputs)
    logic_outputs = [(f"to_{snecta_gen.node(port)}_A", "state") for port in drivers]
    _, chunks = snecta_gen.cosim_module(logic_outputs)
    wires = {net: 1e-15 for net in snecta_gen.ANALOG_OUTPUTS + ["cmp"]}
    top = snecta_gen.spice_top(drivers, fed, logic_outputs, chunks, wires, KIT_SPICE, "/x.vvp")
    lines = {" ".join(line.split()) for line in top.splitlines()}
    assert "xoutput0 to_0 vss vss vdd vdd sample_out sky130_fd_sc_hd__buf_2" in lines
    assert "xoutput28 to_28 vss vss vdd vdd bitn0_out sky130_fd_sc_hd__buf_2" in lines
    assert "xinput1 cmp vss vss vdd vdd from_cmp sky130_fd_sc_hd__buf_2" in lines
    assert "rpin_bitn0 bitn0_out bitn0 sky130_fd_pr__res_generic_m4 w=2 l=4" in lines
    assert all(len(chunk) <= snecta_gen.VECTOR_BITS for chunk in chunks)
