"""Reader of flat gate-level netlists."""

import pytest

from werom.errors import WeromError
from werom.verilog_netlist import NetlistError, parse, read_netlist

CASES = "tests/cases/layout"


def _module(body, header="a, y"):
    return f"module top ({header});\n  input a;\n  output y;\n{body}\nendmodule\n"


def test_source_case():
    modules = read_netlist(f"{CASES}/source.v")
    assert list(modules) == ["small"]
    small = modules["small"]
    assert small.ports == {"a": "input", "b": "input", "y": "output", "z": "output"}
    assert small.wires == {"n1", "n2", "hi"}
    assert list(small.instances) == ["u_inv", "u_tie", "u_nand", "u_buf", "u_load", "u_spare"]
    nand = small.instances["u_nand"]
    assert nand.cell == "sg13g2_nand3_1"
    assert nand.pins == {"A": "n1", "B": "b", "C": "hi", "Y": "n2"}
    assert nand.line == 13


def test_openroad_layout_reads_the_same():
    source = read_netlist(f"{CASES}/source.v")["small"]
    routed = read_netlist(f"{CASES}/routed_same.v")["small"]
    assert routed.ports == source.ports
    assert routed.instances["u_inv"].pins == {"A": "a", "Y": "n1"}
    assert routed.instances["u_spare"].pins == {"B": "hi", "A": "n2", "X": None}
    assert {name: instance.cell for name, instance in routed.instances.items()} == {
        name: instance.cell for name, instance in source.instances.items()
    }


def test_vectors_are_read_as_bits():
    text = """
module top (a, y);
  input [3:0] a;
  output [0:1] y;
  wire [1:1] spare;
  sg13g2_inv_4 u0 (.A(a[3]), .Y(y[0]));
  sg13g2_inv_4 u1 (.A(\\a[2] ), .Y(\\y[1] ));
  sg13g2_inv_4 u2 (.A(spare), .Y());
endmodule
"""
    top = parse(text)["top"]
    assert list(top.ports) == ["a[3]", "a[2]", "a[1]", "a[0]", "y[0]", "y[1]"]
    assert top.instances["u0"].pins == {"A": "a[3]", "Y": "y[0]"}
    assert top.instances["u1"].pins == {"A": "a[2]", "Y": "y[1]"}
    assert top.instances["u2"].pins == {"A": "spare[1]", "Y": None}


def test_assigns_constants_comments_and_attributes():
    text = _module("""
  // a line comment
  (* keep = 1 *)
  wire n1, n2;
  /* a block comment
     over two lines */
  assign y = n2, n1 = a;
  sg13g2_nand2_1 u0 (.A(n1), .B(1'b1), .Y(n2));
  sg13g2_inv_4 u1 ();
""")
    top = parse(text)["top"]
    assert top.assigns == [("y", "n2"), ("n1", "a")]
    assert top.instances["u0"].pins["B"] == "1'b1"
    assert top.instances["u0"].line == 11
    assert top.instances["u1"].pins == {}


def test_escaped_names_are_never_keywords():
    top = parse(_module("  wire \\wire ;\n  sg13g2_inv_4 \\input  (.A(a), .Y(\\wire ));\n  \\assign u1 (.A(a));"))["top"]
    assert top.instances["input"].pins == {"A": "a", "Y": "wire"}
    assert top.instances["u1"].cell == "assign"
    assert top.wires == {"wire"}


def test_several_modules():
    text = _module("  sg13g2_inv_4 u0 (.A(a), .Y(y));") + "module other ();\nendmodule\n"
    assert list(parse(text)) == ["top", "other"]


@pytest.mark.parametrize("name, line, message", [
    ("missing_semicolon.v", 12, "expected ';' after instance u_tie"),
    ("positional.v", 12, "positional connection on u_tie"),
    ("unbalanced.v", 12, "expected ',' or '\\)' in u_tie"),
    ("truncated.v", 17, "the file ends inside the statement"),
    ("unknown_statement.v", 10, "unknown statement starting with 'reg'"),
])
def test_garbled_cases_fail_with_file_and_line(name, line, message):
    with pytest.raises(NetlistError, match=message) as caught:
        read_netlist(f"{CASES}/{name}")
    assert caught.value.line == line
    assert str(caught.value).startswith(f"{CASES}/{name}:{line}: ")


@pytest.mark.parametrize("text, line, message", [
    (_module("  sg13g2_inv_4 u0 (.A(a), .Y(y));\n  sg13g2_inv_4 u0 (.A(a));"), 5, "instance u0 appears twice"),
    (_module("  sg13g2_inv_4 u0 (.A(a), .A(y));"), 4, "pin A of u0 is connected twice"),
    (_module("  sg13g2_inv_4 u0 (.A(a), .Y(y))"), 4, "expected ';'"),
    (_module("  sg13g2_inv_4 u0 (.A(a), .Y(y)));"), 4, "expected ';'"),
    (_module("  sg13g2_inv_4 u0 (.A(a, .Y(y));"), 4, "after the net of .A"),
    (_module("  sg13g2_inv_4 u0 (.A({a, y}));"), 4, "concatenations"),
    (_module("  wire [1:0] w;\n  sg13g2_inv_4 u0 (.A(w));"), 5, "vector w is connected whole"),
    (_module("  wire [1:0] w;\n  sg13g2_inv_4 u0 (.A(w[1:0]));"), 5, "part select of w"),
    (_module("  wire [1:0] w;\n  sg13g2_inv_4 u0 (.A(w[2]));"), 5, "outside the declared range"),
    (_module("  sg13g2_inv_4 u0 (.A(n[0]));"), 4, "not a declared vector"),
    (_module("  wire n\n  sg13g2_inv_4 u0 (.A(a));"), 5, "expected ',' or ';' after n"),
    (_module("  always @(a) y = a;"), 4, "unexpected character '@'"),
    (_module("  /* open comment"), 4, "comment is never closed"),
    (_module("  input b;"), 1, "b declared as port but not in the header"),
    (_module("  input a;"), 4, "port a has its direction declared twice"),
    (_module("", header="a, b, y"), 1, "port b of top has no direction"),
    ("module top (a);\n  input a;\n", 3, "has no endmodule"),
    ("module top (a;\n", 1, "port list"),
    (_module("") + _module(""), 6, "module top appears twice"),
    ("// nothing here\n", 2, "no module"),
    ("", 1, "no module"),
])
def test_unreadable_netlists_fail(text, line, message):
    with pytest.raises(NetlistError, match=message) as caught:
        parse(text, "net.v")
    assert caught.value.line == line


def test_missing_file_fails(tmp_path):
    with pytest.raises(WeromError, match="cannot read"):
        read_netlist(tmp_path / "absent.v")
