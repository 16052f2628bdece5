#!/usr/bin/env python3
"""Writes netbench.v and place.tcl, the test layout of werom's wires."""

from pathlib import Path

HERE = Path(__file__).resolve().parent

# cell width in um, output pin, and the ties of the side inputs for each data input
CELLS = {
    "sg13g2_inv_4": (2.88, "Y", {"A": {}}),
    "sg13g2_buf_8": (6.24, "X", {"A": {}}),
    "sg13g2_nand3_1": (2.40, "Y", {
        "A": {"B": 1, "C": 1},
        "B": {"A": 1, "C": 1},
        "C": {"A": 1, "B": 1},
    }),
    "sg13g2_a21oi_1": (2.40, "Y", {
        "A1": {"A2": 1, "B1": 0},
        "A2": {"A1": 1, "B1": 0},
        "B1": {"A1": 0, "A2": 0},
    }),
    "sg13g2_mux2_1": (4.80, "X", {
        "A0": {"S": 0, "A1": 0},
        "A1": {"S": 1, "A0": 0},
        "S": {"A0": 0, "A1": 1},
    }),
    "sg13g2_xor2_1": (3.84, "X", {
        "A": {"B": 0},
        "B": {"A": 1},
    }),
}
TIES = {1: ("sg13g2_tiehi", "L_HI"), 0: ("sg13g2_tielo", "L_LO")}
TIE_WIDTH = 1.92
SITE = 0.48

INV, BUF, NAND3, AOI, MUX, XOR = (
    "sg13g2_inv_4", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1",
)

# instance: cell, data input, x in um from the core's left edge, row
INSTANCES = {
    # chain 0: inv_4 on 1 mm into three loads, then short and medium stages
    "c0_inv": (INV, "A", 15, 10),
    "c0_nand": (NAND3, "A", 1015, 10),
    "c0_aoi": (AOI, "A1", 1024, 10),
    "c0_mux": (MUX, "A0", 1070, 11),
    "c0_xor": (XOR, "A", 1270, 10),
    "c0_buf": (BUF, "A", 1290, 14),
    "c0_f1_xor": (XOR, "A", 1000, 12),
    "c0_f2_aoi": (AOI, "A1", 1030, 8),

    # chain 1: buf_8 into eight loads, then a long xor2 net and a long L to the far corner
    "c1_buf": (BUF, "A", 10, 40),
    "c1_xor": (XOR, "B", 200, 40),
    "c1_mux": (MUX, "S", 1550, 46),
    "c1_aoi": (AOI, "B1", 1562, 46),
    "c1_nand": (NAND3, "C", 1200, 60),
    "c1_inv": (INV, "A", 50, 150),
    "c1_f1_nand": (NAND3, "B", 100, 42),
    "c1_f2_aoi": (AOI, "B1", 250, 38),
    "c1_f3_mux": (MUX, "A1", 300, 41),
    "c1_f4_inv": (INV, "A", 400, 39),
    "c1_f5_buf": (BUF, "A", 500, 43),
    "c1_f6_xor": (XOR, "A", 580, 37),
    "c1_f7_nand": (NAND3, "C", 650, 44),

    # chain 2: a port net, a few-micrometre stage, fanout 2 and 4
    "c2_nand": (NAND3, "B", 300, 80),
    "c2_inv": (INV, "A", 307, 80),
    "c2_xor": (XOR, "B", 700, 82),
    "c2_buf": (BUF, "A", 705, 84),
    "c2_aoi": (AOI, "A2", 1400, 84),
    "c2_mux": (MUX, "A1", 1404, 90),
    "c2_f1_mux": (MUX, "S", 900, 78),
    "c2_f2_nand": (NAND3, "A", 900, 86),
    "c2_f3_inv": (INV, "A", 1100, 82),
    "c2_f4_xor": (XOR, "B", 1300, 86),

    # chains 3 and 4 run side by side over 800 um in rows 120 and 121
    "c3_aoi": (AOI, "A1", 20, 120),
    "c3_mux": (MUX, "A0", 30, 120),
    "c3_inv": (INV, "A", 820, 120),
    "c3_buf": (BUF, "A", 830, 118),
    "c3_xor": (XOR, "A", 1000, 125),
    "c3_nand": (NAND3, "A", 1600, 120),
    "c3_f1_aoi": (AOI, "A1", 850, 126),
    "c3_f2_mux": (MUX, "S", 900, 116),
    "c3_f3_inv": (INV, "A", 950, 128),
    "c3_f4_nand": (NAND3, "B", 1050, 122),
    "c4_xor": (XOR, "A", 20, 121),
    "c4_aoi": (AOI, "B1", 30, 121),
    "c4_nand": (NAND3, "C", 820, 121),
    "c4_mux": (MUX, "S", 1100, 100),
    "c4_buf": (BUF, "A", 1112, 100),
    "c4_inv": (INV, "A", 200, 10),
    "c4_f1_aoi": (AOI, "B1", 600, 60),
}

# net: driver, loads; a name without a cell is a port
NETS = {
    "in0": ("in0", ["c0_inv"]),
    "c0_n1": ("c0_inv", ["c0_nand", "c0_f1_xor", "c0_f2_aoi"]),
    "c0_n2": ("c0_nand", ["c0_aoi"]),
    "c0_n3": ("c0_aoi", ["c0_mux"]),
    "c0_n4": ("c0_mux", ["c0_xor"]),
    "c0_n5": ("c0_xor", ["c0_buf"]),
    "out0": ("c0_buf", ["out0"]),

    "in1": ("in1", ["c1_buf"]),
    "c1_n1": ("c1_buf", ["c1_xor", "c1_f1_nand", "c1_f2_aoi", "c1_f3_mux", "c1_f4_inv", "c1_f5_buf", "c1_f6_xor", "c1_f7_nand"]),
    "c1_n2": ("c1_xor", ["c1_mux"]),
    "c1_n3": ("c1_mux", ["c1_aoi"]),
    "c1_n4": ("c1_aoi", ["c1_nand"]),
    "c1_n5": ("c1_nand", ["c1_inv"]),
    "out1": ("c1_inv", ["out1"]),

    "in2": ("in2", ["c2_nand"]),
    "c2_n1": ("c2_nand", ["c2_inv"]),
    "c2_n2": ("c2_inv", ["c2_xor", "c2_f1_mux"]),
    "c2_n3": ("c2_xor", ["c2_buf"]),
    "c2_n4": ("c2_buf", ["c2_aoi", "c2_f2_nand", "c2_f3_inv", "c2_f4_xor"]),
    "c2_n5": ("c2_aoi", ["c2_mux"]),
    "out2": ("c2_mux", ["out2"]),

    "in3": ("in3", ["c3_aoi"]),
    "c3_n1": ("c3_aoi", ["c3_mux"]),
    "c3_n2": ("c3_mux", ["c3_inv"]),
    "c3_n3": ("c3_inv", ["c3_buf"]),
    "c3_n4": ("c3_buf", ["c3_xor", "c3_f1_aoi", "c3_f2_mux", "c3_f3_inv", "c3_f4_nand"]),
    "c3_n5": ("c3_xor", ["c3_nand"]),
    "out3": ("c3_nand", ["out3"]),

    "in4": ("in4", ["c4_xor"]),
    "c4_n1": ("c4_xor", ["c4_aoi"]),
    "c4_n2": ("c4_aoi", ["c4_nand"]),
    "c4_n3": ("c4_nand", ["c4_mux"]),
    "c4_n4": ("c4_mux", ["c4_buf"]),
    "c4_n5": ("c4_buf", ["c4_inv", "c4_f1_aoi"]),
    "out4": ("c4_inv", ["out4"]),
}

# port: die edge and row
PORTS = {
    "in0": ("W", 10), "in1": ("W", 40), "in2": ("W", 80), "in3": ("W", 120), "in4": ("W", 121),
    "out0": ("E", 14), "out1": ("W", 150), "out2": ("E", 90), "out3": ("E", 120), "out4": ("W", 6),
}


def is_port(name):
    return name in PORTS


def layout():
    """Instances with their ties: name -> (cell, x, row), and pin connections."""
    placed = {}
    connections = {name: {} for name in INSTANCES}
    for name, (cell, data_pin, x, row) in INSTANCES.items():
        width, _, modes = CELLS[cell]
        placed[name] = (cell, x, row, width)
        tie_x = x + width
        for value in (1, 0):
            pins = [pin for pin, tied in modes[data_pin].items() if tied == value]
            if not pins:
                continue
            tie_cell, tie_pin = TIES[value]
            tie = f"{name}_tie{'hi' if value else 'lo'}"
            placed[tie] = (tie_cell, tie_x, row, TIE_WIDTH)
            connections[tie] = {tie_pin: f"{tie}_net"}
            for pin in pins:
                connections[name][pin] = f"{tie}_net"
            tie_x += TIE_WIDTH

    for net, (driver, loads) in NETS.items():
        if not is_port(driver):
            connections[driver][CELLS[INSTANCES[driver][0]][1]] = net
        for load in loads:
            if not is_port(load):
                connections[load][INSTANCES[load][1]] = net
    return placed, connections


def check_overlaps(placed):
    rows = {}
    for name, (_, x, row, width) in placed.items():
        rows.setdefault(row, []).append((x, x + width, name))
    for row, spans in rows.items():
        spans.sort()
        for (_, right, left_name), (left, _, right_name) in zip(spans, spans[1:]):
            if left < right - 1e-6:
                raise SystemExit(f"row {row}: {left_name} and {right_name} overlap")


def verilog(placed, connections):
    inputs = [port for port in PORTS if port.startswith("in")]
    outputs = [port for port in PORTS if port.startswith("out")]
    lines = [
        "// Generated by make_design.py; edit that file, not this one",
        f"module netbench ({', '.join(inputs + outputs)});",
    ]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    internal = sorted({net for pins in connections.values() for net in pins.values()} - set(PORTS))
    lines += [f"  wire {net};" for net in internal]
    lines.append("")
    for name in sorted(placed):
        pins = ", ".join(f".{pin}({net})" for pin, net in sorted(connections[name].items()))
        lines.append(f"  {placed[name][0]} {name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def placement_tcl(placed):
    lines = [
        "# Generated by make_design.py; edit that file, not this one",
        "# instance, cell, x in um from the core's left edge, row",
        "set netbench_cells {",
    ]
    for name in sorted(placed):
        cell, x, row, _ = placed[name]
        lines.append(f"  {{{name} {cell} {x:g} {row}}}")
    lines.append("}")
    lines.append("# port, die edge, row")
    lines.append("set netbench_ports {")
    for port, (edge, row) in PORTS.items():
        lines.append(f"  {{{port} {edge} {row}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main():
    placed, connections = layout()
    check_overlaps(placed)
    (HERE / "netbench.v").write_text(verilog(placed, connections))
    (HERE / "placement.tcl").write_text(placement_tcl(placed))


if __name__ == "__main__":
    main()
