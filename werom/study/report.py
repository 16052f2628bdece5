"""reports/study.md and the plots of werom study, from the results of werom.study.run."""

import math
import re
import statistics
from pathlib import Path

import numpy as np

from werom.study import METHODS

GROUPS = {
    "line": "Uniform RC lines",
    "tree": "Random RC trees",
    "netbench": "Netbench sample nets",
    "rlc": "RLC cases",
    "pair": "Coupled pair",
}
NAMES = {"line": "lines", "tree": "trees", "netbench": "netbench nets", "rlc": "RLC cases", "pair": "pair"}
RC_GROUPS = ("line", "tree", "netbench")
EDGES = ("rise", "fall")
STATES = ("quiet", "same", "opposite")
# werom check steps reduces nets at this order, so the pair's model figures are given there
PAIR_ORDER = 8
POLE_CASE = ("wire", "w80")
ILL_CONDITIONED = 1e16
NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


# figures from the results

def studied(result):
    """Function rows of the methods at the study's orders, without the extra convergence runs."""
    return [row for row in result["functions"] if not row.get("convergence")]


def references(result):
    """{(case, sink, state, slew, edge): reference row} of the ngspice runs that gave a figure."""
    return {(row["case"], row["sink"], row["state"], row["slew"], row["edge"]): row
            for row in result["references"] if "delay" in row}


def percent(model, measured):
    return 100 * abs(model - measured) / abs(measured)


def errors(result, group=None, method=None, order=None, cases=None):
    """[(edge row, reference row, delay error %, slew error %)] of every comparison that has both."""
    found = references(result)
    pairs = []
    for row in result["edges"]:
        if row.get("status") != "ok" or (group and row["group"] != group) or (method and row["method"] != method):
            continue
        if (order and row["order_asked"] != order) or (cases is not None and row["case"] not in cases):
            continue
        for edge in EDGES:
            reference = found.get((row["case"], row["sink"], row["state"], row["slew"], edge))
            if reference is not None:
                pairs.append((row, reference, percent(row["delay"], reference["delay"]),
                              percent(row["slew_value"], reference["slew_value"])))
    return pairs


def outcome(result, group, method, order, cases=None):
    """(drives, unstable, failed, orders reached) of one method and order over a group's sink drives."""
    drives, unstable, failed = set(), set(), set()
    reached = []
    for row in result["edges"]:
        if row["group"] != group or row["method"] != method or row["order_asked"] != order:
            continue
        if cases is not None and row["case"] not in cases:
            continue
        key = (row["case"], row["sink"], row["state"])
        drives.add(key)
        if row["status"] == "unstable":
            unstable.add(key)
        elif row["status"] == "failed":
            failed.add(key)
        if "order" in row:
            reached.append(row["order"])
    return len(drives), len(unstable), len(failed - unstable), reached


def functions(result, group, method=None, order=None):
    return [row for row in studied(result) if row["group"] == group and (method is None or row["method"] == method)
            and (order is None or row["order_asked"] == order)]


def orders_of(result, group):
    return sorted({row["order_asked"] for row in studied(result) if row["group"] == group})


def groups_of(result):
    present = {case["group"] for case in result["cases"]}
    return [group for group in GROUPS if group in present]


def worst(result, group, method, order):
    """(worst delay error %, the reference row it is measured on) or None."""
    found = errors(result, group, method, order)
    if not found:
        return None
    row, reference, value, _ = max(found, key=lambda pair: pair[2])
    return value, reference


def clean(result, group, method, order):
    drives, unstable, failed, _ = outcome(result, group, method, order)
    return drives > 0 and not unstable and not failed


# formatting

def number(value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "–"
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 0.01:
        return f"{value:.2g}" if abs(value) < 10 else f"{value:.1f}"
    return f"{value:.1e}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def listing(parts):
    parts = list(parts)
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def method_label(name):
    method = METHODS[name]
    return f"{method.title}, tableau" if method.tableau else method.title


def order_header(orders):
    return ["Method"] + [f"n = {order}" for order in orders]


# the tables of a class

def error_cell(result, group, method, order, which):
    pairs = errors(result, group, method, order)
    drives, unstable, failed, reached = outcome(result, group, method, order)
    if drives and unstable == drives:
        return "unstable"
    if drives and failed == drives:
        return "failed"
    values = [pair[2 if which == "delay" else 3] for pair in pairs]
    if not values:
        return "–"
    text = f"{number(max(values))} / {number(statistics.median(values))}"
    if which == "delay":
        text += f" ({number(max(abs(pair[0]['delay'] - pair[1]['delay']) for pair in pairs))} ps)"
    notes = []
    if unstable:
        notes.append(f"{unstable} unstable")
    if failed:
        notes.append(f"{failed} failed")
    if method != "elmore" and reached and max(reached) < order:
        notes.append(f"n ≤ {max(reached)}")
    return text + (f", {', '.join(notes)}" if notes else "")


def error_table(result, group, which):
    orders = orders_of(result, group)
    rows = [[method_label(name)] + [error_cell(result, group, name, order, which) for order in orders] for name in METHODS]
    return table(order_header(orders), rows)


def stability_table(result, group):
    orders = orders_of(result, group)
    rows = []
    for name in METHODS:
        cells = []
        for order in orders:
            every = functions(result, group, name, order)
            found = [row for row in every if row["status"] == "ok"]
            if not found:
                cells.append("failed" if every else "–")
                continue
            zeros = [row["rhp_zeros"] for row in found if row["rhp_zeros"] is not None]
            text = f"{sum(row['unstable'] for row in found)} / {sum(zeros) if zeros else '–'}"
            if "moved" in found[0]:
                text += f", {sum(row.get('moved', 0) for row in found)} moved"
            if len(every) > len(found):
                text += f", {len(every) - len(found)} failed"
            cells.append(text)
        rows.append([method_label(name)] + cells)
    return table(order_header(orders), rows)


def moments_table(result, group):
    orders = orders_of(result, group)
    rows = []
    for name in METHODS:
        cells = []
        for order in orders:
            found = [row for row in functions(result, group, name, order) if "moments" in row]
            if not found:
                cells.append("–")
                continue
            low, high = min(row["moments"] for row in found), max(row["moments"] for row in found)
            checked = max(row["moments_checked"] for row in found)
            cells.append((f"{low}" if low == high else f"{low}–{high}") + f" of {checked}")
        rows.append([method_label(name)] + cells)
    return table(order_header(orders), rows)


def time_table(result, group):
    orders = orders_of(result, group)
    rows = []
    for name in METHODS:
        cells = []
        for order in orders:
            seconds = [row["seconds"] for row in functions(result, group, name, order) if "seconds" in row]
            cells.append(number(1e3 * statistics.median(seconds)) if seconds else "–")
        rows.append([method_label(name)] + cells)
    return table(order_header(orders), rows)


def condition_table(result):
    rows = []
    for case in result["cases"]:
        by_order = {}
        for row in studied(result):
            if row["case"] == case["name"] and row["method"] == "awe" and row.get("condition") is not None:
                by_order[row["order_asked"]] = max(by_order.get(row["order_asked"], 0.0), row["condition"])
        if by_order:
            rows.append((case["name"], by_order))
    columns = sorted({order for _, by_order in rows for order in by_order})
    body = [[name] + [f"{by_order[order]:.1e}" if order in by_order else "" for order in columns] for name, by_order in rows]
    return table(["Case"] + [f"n = {order}" for order in columns], body)


def case_table(result):
    rows = []
    for case in result["cases"]:
        rows.append([case["name"], NAMES[case["group"]], case["unknowns"], len(case["sinks"]), f"{case['s0']:g}",
                     ", ".join(map(str, case["orders"])), ", ".join(f"{slew:g}" for slew in case["slews"]), case["note"]])
    return table(["Case", "Class", "Unknowns", "Sinks", "s0 (1/ps)", "Orders", "Slews (ps)", "Note"], rows)


def class_notes(result, group):
    """Sentences that a class's tables need beside them, from its own figures."""
    notes = []
    cases = [case for case in result["cases"] if case["group"] == group]
    orders = orders_of(result, group)
    partial = [order for order in orders if any(order not in case["orders"] for case in cases)]
    if partial:
        notes.append("Not every case runs every order, so a column holds only the cases that reach it: "
                     + "; ".join(f"n = {order} holds {listing(case['name'] for case in cases if order in case['orders'])}"
                                 for order in partial) + ".")
    ringing = [row for row in result["references"] if row["group"] == group and response_level(row, 0.8)]
    if ringing:
        sinks = sorted({f"{row['case']} {row['sink']}" for row in ringing})
        notes.append(f"{len(ringing)} of the ngspice edges ({listing(sinks)}) cross 80% more than once because they ring "
                     "about that level, so their slew depends on which peak first reaches it and moves far for a small "
                     "change of waveform.")
    converged = [row for row in result["functions"] if row.get("convergence") and row["group"] == group]
    if converged:
        ends = [f"{row['case']} at n = {row['order']} ({row['end']})" for row in converged if row["status"] == "ok"]
        notes.append(f"Asked for n = {converged[0]['order_asked']}, PVL stops on " + listing(ends)
                     + ", so the orders of the table stay below the point where a line has nothing more to give in double precision.")
    if group == "pair":
        crosstalk = [row for row in functions(result, group, "elmore") if row["unstable"]]
        if crosstalk:
            notes.append("Elmore's pole of a crosstalk function, whose m0 is zero, sits at s = 0 with a zero residue, so it "
                         "counts as unstable in the pole table and adds nothing to a response.")
    return notes


def response_level(row, level):
    return any(abs(value - level) < 1e-9 for value in row.get("repeated", []))


# the coupled pair

def pair_cases(result):
    paired = [case for case in result["cases"] if case["group"] == "pair" and len(case["drivers"]) > 1]
    grounded = [case for case in result["cases"] if case["group"] == "pair" and len(case["drivers"]) == 1]
    return paired, grounded


def pair_rows(result):
    """Per victim sink, slew and edge: ngspice delays grounded, quiet, same and opposite."""
    found = references(result)
    paired, grounded = pair_cases(result)
    rows = []
    for case in paired:
        for alone in grounded:
            net = alone["name"].split()[0]
            for sink in alone["sinks"]:
                for slew in case["slews"]:
                    for edge in EDGES:
                        states = {state: found.get((case["name"], sink, f"{net} {state}", slew, edge)) for state in STATES}
                        rows.append({"net": net, "sink": sink, "slew": slew, "edge": edge,
                                     "grounded": found.get((alone["name"], sink, "alone", slew, edge)), **states})
    return rows


def pair_figures(result):
    """{state: the largest change of delay, in %, from grounding the coupling}, from ngspice alone."""
    rows = [row for row in pair_rows(result) if all(row[key] for key in ("grounded", *STATES))]
    figures = {}
    for state in STATES:
        changes = [100 * (row["grounded"]["delay"] - row[state]["delay"]) / row[state]["delay"] for row in rows]
        figures[state] = max(changes, key=abs) if changes else None
    return figures


def pair_table(result):
    body = []
    for row in pair_rows(result):
        if row["edge"] != "rise":
            continue
        cells = [row["sink"], f"{row['slew']:g}"]
        cells += [f"{row[key]['delay']:.3f}" if row[key] else "–" for key in ("grounded", *STATES)]
        cells += [f"{100 * (row['grounded']['delay'] - row[key]['delay']) / row[key]['delay']:+.1f}%"
                  if row["grounded"] and row[key] else "–" for key in STATES]
        body.append(cells)
    return table(["Victim sink", "Slew (ps)", "Grounded (ps)", "Quiet (ps)", "Same (ps)", "Opposite (ps)",
                  "Grounded against quiet", "against same", "against opposite"], body)


def mirror(result):
    """Largest difference in ps between the rising and the falling ngspice delay of one sink and drive."""
    found = references(result)
    gaps = [abs(row["delay"] - found[key[:4] + ("fall",)]["delay"]) for key, row in found.items()
            if key[4] == "rise" and key[:4] + ("fall",) in found]
    return max(gaps) if gaps else None


def pair_model_table(result, order):
    """Worst delay error of each method's models against the two-net ngspice runs."""
    found = references(result)
    paired, grounded = pair_cases(result)
    names = {case["name"] for case in paired}
    alone = {case["name"] for case in grounded}
    body = []
    for name in METHODS:
        cells = [method_label(name)]
        for state in STATES:
            values, missing = [], False
            for row in result["edges"]:
                if row["method"] != name or row["order_asked"] != order or row["case"] not in alone:
                    continue
                if row["status"] != "ok":
                    missing = row["status"]
                    continue
                net = row["case"].split()[0]
                for edge in EDGES:
                    for case in names:
                        reference = found.get((case, row["sink"], f"{net} {state}", row["slew"], edge))
                        if reference:
                            values.append(percent(row["delay"], reference["delay"]))
            cells.append(number(max(values)) if values else (missing or "–"))
        for state in STATES:
            values = [pair[2] for pair in errors(result, "pair", name, order, names) if pair[0]["state"].endswith(state)]
            statuses = {row["status"] for row in result["edges"] if row["case"] in names and row["method"] == name
                        and row["order_asked"] == order and row["state"].endswith(state)} - {"ok"}
            text = number(max(values)) if values else " and ".join(sorted(statuses)) or "–"
            if values and statuses:
                text += f", some {' and '.join(sorted(statuses))}"
            cells.append(text)
        body.append(cells)
    header = ["Method", "Grounded model against quiet", "against same", "against opposite",
              "Two-net model, quiet", "same", "opposite"]
    return table(header, body)


def pair_failures(result, order):
    """(method, message) of the pair's functions that a method could not reduce at the order."""
    paired, _ = pair_cases(result)
    names = {case["name"] for case in paired}
    seen = {}
    for row in studied(result):
        if row["case"] in names and row["order_asked"] == order and row["status"] == "failed":
            seen.setdefault(row["method"], row["failure"].split(": ", 1)[-1])
    return seen


# what the numbers show

def first_orders(result, method, status, groups):
    """[(group, first order at which some model is unstable or failed)]."""
    found = []
    for group in groups:
        for order in orders_of(result, group):
            drives, unstable, failed, _ = outcome(result, group, method, order)
            if unstable if status == "unstable" else failed:
                found.append((group, order))
                break
    return found


def highest_clean(result, method, groups):
    """[(group, order, worst delay error %)] at the highest order where every model of the group is stable and measured."""
    found = []
    for group in groups:
        for order in reversed(orders_of(result, group)):
            figure = worst(result, group, method, order)
            if figure and clean(result, group, method, order):
                found.append((group, order, figure[0]))
                break
    return found


def failure_groups(result, method):
    """[(message, cases, orders)] of a method's failures, messages that differ only in their numbers taken together."""
    grouped = {}
    for row in studied(result):
        if row["method"] != method or row["status"] != "failed":
            continue
        message = re.sub(r"\s*\([^()]*\)", "", row["failure"]).split(": ")[-1].rstrip(".")
        message = message[:1].lower() + message[1:]
        entry = grouped.setdefault(NUMBER.sub("{}", message), ([], set(), set()))
        entry[0].append([float(value) for value in NUMBER.findall(message)])
        entry[1].add(row["case"])
        entry[2].add(row["order_asked"])
    found = []
    for template, (values, cases, orders) in grouped.items():
        parts = [f"{low:.3g}" if low == high else f"{low:.3g} to {high:.3g}"
                 for low, high in ((min(column), max(column)) for column in zip(*values))]
        found.append((template.format(*parts), sorted(cases), sorted(orders)))
    return sorted(found, key=lambda item: -len(item[1]))


def findings(result):
    """Paragraphs of plain sentences on what the tables show, each built from the figures it names."""
    groups = [group for group in groups_of(result) if group != "pair"]
    rc = [group for group in groups if group in RC_GROUPS]
    stability, accuracy, failures, coupling = [], [], [], []

    def first_text(items):
        return listing(f"the {NAMES[group]} from n = {order}" for group, order in items)

    def error_text(items):
        return listing(f"{number(value)}% on the {NAMES[group]} (n = {order})" for group, order, value in items)

    present = {row["method"] for row in studied(result)}

    def unstable_text(method, title):
        found = first_orders(result, method, "unstable", groups)
        return f"{title} gives unstable models on {first_text(found)}" if found else f"{title} gives no unstable model"

    def miss(value, reference, model):
        return (f"{number(value)}% ({abs(model - reference['delay']):.3g} ps at a sink that ngspice puts "
                f"{reference['delay']:.3g} ps behind its driver)")

    def located(group, method, order):
        found = errors(result, group, method, order)
        row, reference, value, _ = max(found, key=lambda pair: pair[2])
        return value, reference, row["delay"]

    figures = [(group, orders_of(result, group)[0]) for group in groups if worst(result, group, "elmore", orders_of(result, group)[0])]
    if figures:
        top = max(figures, key=lambda item: worst(result, item[0], "elmore", item[1])[0])
        others = [f"{number(worst(result, group, 'elmore', order)[0])}% on the {NAMES[group]}" for group, order in figures if group != top[0]]
        stability.append(f"Elmore's single pole misses the delay by up to {miss(*located(top[0], 'elmore', top[1]))} on the "
                         f"{NAMES[top[0]]}" + (f", and by up to {listing(others)}." if others else "."))

    text = unstable_text("awe", "AWE") if "awe" in present else ""
    conditioned = {}
    for row in studied(result):
        if row["method"] == "awe" and row.get("condition") and row["condition"] > ILL_CONDITIONED:
            conditioned[row["case"]] = min(conditioned.get(row["case"], math.inf), row["order_asked"])
    if conditioned:
        text += (f", as the condition of its Hankel matrix passes {ILL_CONDITIONED:.0e} (at a median n = "
                 f"{statistics.median(conditioned.values()):g} over the {len(conditioned)} cases where it does)")
    if text:
        stability.append(text + ".")
    if "arnoldi" in present:
        stability.append(unstable_text("arnoldi", "Arnoldi on the tableau") + ".")
    text = unstable_text("pvl", "PVL alone") if "pvl" in present else ""
    if "pvl_update" in present:
        moved = sum(row.get("moved", 0) for row in studied(result) if row["method"] == "pvl_update" and row["status"] == "ok")
        update = f"The update moves {moved} poles in all, and " + unstable_text("pvl_update", "it")[len("it "):]
        text = f"{text}. {update}" if text else update
    if text:
        stability.append(text + ".")

    for method, title in (("prima", "PRIMA"), ("pvl_update", "PVL with the update")):
        good = highest_clean(result, method, groups)
        if good:
            accuracy.append(f"At its highest order, {title} is within {error_text(good)}.")
    slow = [(group, orders_of(result, group)[1]) for group in rc if len(orders_of(result, group)) > 1 and worst(result, group, "prima", orders_of(result, group)[1])]
    if slow:
        group, order = max(slow, key=lambda item: worst(result, item[0], "prima", item[1])[0])
        accuracy.append(f"PRIMA matches only n moments, so at n = {order} it still misses by {miss(*located(group, 'prima', order))} "
                         f"on the {NAMES[group]}.")

    for method in METHODS:
        title = METHODS[method].title.split(" (")[0] if method != "pvl_update" else "PVL with the update"
        for message, cases, orders in failure_groups(result, method):
            total = {case["name"] for case in result["cases"] if any(order in case["orders"] for order in orders)}
            where = f"all {len(cases)} cases run there" if set(cases) == total and len(cases) > 3 else listing(cases)
            failures.append(f"{title} fails at n = {listing(map(str, orders))} on {where} ({message}).")
    paired, grounded = pair_cases(result)
    alone = {(row["method"], row["order_asked"]) for row in studied(result)
             if row["case"] in {case["name"] for case in grounded} and row["status"] == "failed"}
    broken = [row for row in studied(result) if row["case"] in {case["name"] for case in paired} and row["status"] == "failed"
              and (row["method"], row["order_asked"]) not in alone]
    if broken and all(row.get("crosstalk") for row in broken):
        failures.append("The failures that only the pair shows are all on its crosstalk functions, whose m0 is zero at s0 = 0.")

    cost = pair_figures(result)
    if cost.get("same") is not None:
        coupling.append(f"Grounding the coupling of the pair moves the victim's delay by up to {cost['same']:+.0f}% against an "
                         f"aggressor switching the same way and {cost['opposite']:+.0f}% against one switching the opposite "
                         f"way, and by {cost['quiet']:+.1f}% against a quiet neighbour held at 0 V by its driver.")
    return [paragraph for paragraph in (stability, accuracy, failures, coupling) if paragraph]


# plots

def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    return pyplot


def error_plot(result, group, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.5, 4.5))
    for position, name in enumerate(METHODS):
        points, marked = [], []
        for order in orders_of(result, group):
            found = worst(result, group, name, order)
            if found and found[0] > 0:
                (points if clean(result, group, name, order) else marked).append((order, found[0]))
        every = sorted(points + marked)
        if not every:
            continue
        axes.plot(*zip(*every), color=f"C{position}", linewidth=1, label=method_label(name))
        if points:
            axes.scatter(*zip(*points), color=f"C{position}", s=18)
        if marked:
            axes.scatter(*zip(*marked), color=f"C{position}", marker="x", s=40)
    axes.set_yscale("log")
    axes.set_xscale("log", base=2)
    axes.set_xticks(orders_of(result, group), [str(order) for order in orders_of(result, group)])
    axes.tick_params(axis="x", which="minor", bottom=False, labelbottom=False)
    axes.set_xlabel("order asked")
    axes.set_ylabel("worst delay error against ngspice (%)")
    axes.set_title(f"{GROUPS[group]} (x: some models unstable or failed)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def pole_plot(result, path):
    """AWE and PVL poles of POLE_CASE at its highest order, or None when the run has no such case."""
    case, sink = POLE_CASE
    kept = result["poles"].get(f"{case} {sink}", {})
    orders = [int(key.split()[-1]) for key in kept if key.split()[-2] in ("awe", "pvl")]
    if not orders:
        return None
    order = max(orders)
    pyplot = _pyplot()
    to_ghz = 1e3 / (2 * math.pi)
    figure, axes = pyplot.subplots(figsize=(6.5, 5))
    styles = {"awe": dict(marker="x", s=40, color="C1"), "pvl": dict(marker="o", s=30, facecolors="none", edgecolors="C0")}
    smallest = math.inf
    for key, poles in kept.items():
        method = key.split()[-2]
        if method not in styles or int(key.split()[-1]) != order:
            continue
        values = np.array([complex(*pole) for pole in poles]) * to_ghz
        axes.scatter(values.real, values.imag, label=f"{METHODS[method].title}: {len(values)} poles, "
                     f"{int(np.sum(values.real >= 0))} unstable", **styles[method])
        smallest = min(smallest, float(np.min(np.abs(values))))
    axes.axvline(0.0, color="0.5", linewidth=0.8)
    threshold = 10 ** math.floor(math.log10(max(smallest, 1e-6)))
    axes.set_xscale("symlog", linthresh=threshold)
    axes.set_yscale("symlog", linthresh=threshold)
    axes.margins(0.08)
    axes.set_xlabel("Re p / 2π (GHz)")
    axes.set_ylabel("Im p / 2π (GHz)")
    axes.set_title(f"{case} {sink}, order {order}")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def plots(result, folder):
    """{name: path} of the PNG files written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for group in groups_of(result):
        path = folder / f"error_{group}.png"
        error_plot(result, group, path)
        written[group] = path
    path = pole_plot(result, folder / f"poles_{POLE_CASE[0]}.png")
    if path:
        written["poles"] = path
    return written


# the report

def write(result, path, plots=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(text(result, plots or {}))
    temporary.replace(path)


def duration(seconds):
    return f"{seconds:.0f} s" if seconds < 120 else f"{seconds / 60:.1f} minutes"


def text(result, plots):
    lines = [
        "# Reduction methods against ngspice",
        "",
        "This study asks whether the reduction methods a timer could put behind a wire can be trusted on long and "
        "coupled nets. Every case is reduced by Elmore's single pole, AWE from explicit moments, one-sided Arnoldi on the "
        "tableau (the paper's equation 17), PRIMA, PVL, and PVL with the partial Padé update as werom runs it, all from the "
        "same G, C, b and output vectors (werom/study). Each sink's model is driven with ideal ramps, and its 50% delay "
        "and 20% to 80% slew are held to ngspice runs of the full linear network driven the same way.",
        "",
        f"Made by `{result['command']}` at commit {result['revision']}. The run took {duration(result['seconds'])} with "
        f"{result['jobs']} workers on {result['cores']} cores.",
        "",
        "## What the numbers show",
        "",
        "\n\n".join(" ".join(paragraph) for paragraph in findings(result)),
        "",
        "## Cases",
        "",
        "The lines are Metal2 at 0.2 µm width (0.44 Ω/µm from the kit's 88 mΩ/sq, and 71.4 aF/µm from "
        "reports/wire_capacitance.txt) in 1 µm sections, driven directly, with 3 fF at the far end. The trees come from "
        "our own generator with a fixed seed, with random segments on Metal2 to Metal5 and 2 fF at every sink. The "
        "netbench nets take their receiver pin capacitance as werom check steps does, from our Liberty or our own "
        "ngspice measurement. The RLC cases are those of tests/cases/rlc at their own s0 and up to their own order. The "
        "pair is c3_n2 and c4_n2 of netbench in one circuit, each with its own ideal driver, and beside it each net alone "
        "with its coupling grounded, as werom reduces it today.",
        "",
        case_table(result),
        "",
    ]
    if result.get("left_out"):
        lines += ["Left out: " + "; ".join(result["left_out"]) + ".", ""]
    receivers = result.get("receivers", {})
    if receivers:
        lines += [table(["Receiver pin", "fF", "Source"], [[key, f"{value['fF']:.3f}", value["source"]] for key, value in receivers.items()]), ""]

    gap = mirror(result)
    lines += [
        "## How the figures are measured",
        "",
        "Delay runs from the input's 50% point to the sink's first 50% crossing, and slew from its first 20% to its first "
        "80% crossing, both against the settled value of a DC solve. A model is measured in closed form by werom.response, "
        "and ngspice (one thread, reltol 1e-5, as werom check steps runs it) on the waveform it writes. Every model is "
        "held to a rising and a falling ngspice run at each slew"
        + (f". The network is linear, so the two differ only by ngspice's own step control, at most {gap:.1e} ps"
           if gap is not None else "")
        + ". An error is |model − ngspice| over the ngspice value, and a table gives the worst and the median over every "
        "sink, slew and edge of the class, with the worst delay error in ps beside them. Sinks that only see crosstalk "
        "(p02_n10 of the package) have no delay and are left out of the error tables.",
        "",
        "A model with a pole in the closed right half-plane has no settled response, so it is counted as unstable and not "
        "measured. A zero counts as right-half-plane when Re z exceeds 1e-9 |z|, because zeros on the imaginary axis come "
        "out a hair either side. Moments are counted from m0 up, about the method's own expansion point, while each agrees "
        "to 1e-6 relative with the exact moment from direct solves of G + s0 C refined in long double. The count stops at "
        "2n + 2, so a count equal to the number checked means every moment checked agrees. Arnoldi runs on the sparse "
        "tableau and every other method on the MNA of werom's assembly. Elmore always expands at s = 0, because its "
        "delay is the first moment at DC. Run times are the wall time of one call while the other "
        "workers run.",
        "",
    ]

    for group in groups_of(result):
        title = "Coupled pair, each model against its own circuit" if group == "pair" else GROUPS[group]
        lines += [f"## {title}", ""]
        notes = class_notes(result, group)
        if group in plots:
            notes.insert(0, f"The plot of worst delay error against order is {plots[group]}.")
        lines += [" ".join(notes), ""] if notes else []
        lines += [
            "Worst and median delay error against ngspice in percent, and the worst in ps.", "",
            error_table(result, group, "delay"), "",
            "Worst and median slew error in percent.", "", error_table(result, group, "slew"), "",
            "Unstable poles and right-half-plane zeros over the class's functions (poles / zeros).", "",
            stability_table(result, group), "",
            "Moments matched, lowest to highest over the functions.", "", moments_table(result, group), "",
            "Median run time of one call in ms.", "", time_table(result, group), "",
        ]

    lines += ["## AWE's Hankel condition", "",
              "The largest 2-norm condition number of the Hankel matrix that AWE solves, over each case's functions.", "",
              condition_table(result), ""]

    paired, _ = pair_cases(result)
    if paired:
        order = PAIR_ORDER if PAIR_ORDER in orders_of(result, "pair") else max(orders_of(result, "pair"))
        lines += [
            "## Grounding the coupling",
            "",
            "c3_n2 and c4_n2 run 800 µm side by side. Our extraction writes their coupling into both nets' sections, each "
            "spread over its own nodes, so the pair circuit takes half of each. Coupling to every other net is grounded. "
            "The victim rises while the aggressor's driver stays at 0 V (quiet), switches the same way, or switches the "
            "opposite way. Grounded is the victim alone with all its coupling grounded, which is what werom reduces today. "
            "These are the ngspice delays of the rising edge.",
            "",
            pair_table(result),
            "",
            f"Worst delay error in percent at order {order}, over both victims, all slews and both edges. The grounded "
            "models are held to the two-net ngspice runs, which is the cost of grounding as werom sees it. The two-net "
            "models add up each driver's transfer function and are held to the same runs.",
            "",
            pair_model_table(result, order),
            "",
        ]
        failures = pair_failures(result, order)
        if failures:
            lines += ["Where a two-net model is missing, the method could not reduce the crosstalk function from the "
                      "aggressor's driver: " + "; ".join(f"{method_label(method)}: {message.rstrip('.')}"
                                                         for method, message in failures.items()) + ".", ""]

    if "poles" in plots:
        lines += ["## Poles of AWE and PVL", "",
                  f"The poles of AWE and of PVL before the update, for {POLE_CASE[0]} at sink {POLE_CASE[1]} at the "
                  f"highest order run, are plotted in {plots['poles']}.", ""]

    failed = [row for row in result["references"] if "failure" in row]
    runs = sum({(row["case"], row["state"], row["edge"], row["slew"]): row.get("runs", 0) for row in result["references"]}.values())
    lines += ["## ngspice references", "",
              f"{len(result['references'])} sink edges were measured in {runs} ngspice runs"
              + (f", and {len(failed)} gave no figure: " + "; ".join(f"{row['case']} {row['sink']} {row['state']} "
                                                                     f"{row['edge']} {row['slew']:g} ps: {row['failure']}"
                                                                     for row in failed) if failed else "")
              + ".", ""]

    lines += ["## OpenSTA's delay calculators", "",
              "OpenSTA's own delay calculators are not part of this run. Their figures go here, measured against the "
              "same ngspice references.", ""]
    return "\n".join(lines)
