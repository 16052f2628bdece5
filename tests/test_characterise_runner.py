from werom.characterise import cells, grid, runner


def test_largest_takes_each_figure_from_whichever_state_has_it():
    assert runner.largest([(30.0, 5.0), (10.0, 15.0)]) == (30.0, 15.0)
    assert runner.largest([(10.0, 15.0), (30.0, 5.0)]) == (30.0, 15.0)
    assert runner.largest([(-4.0, 2.0)]) == (-4.0, 2.0)


def test_default_tables_are_the_last_two_figures_of_a_point():
    family = runner.families(cells.cell("sg13g2_xor2_1"))[0]
    assert family.conditional and len(family.states) == 2
    index_1, index_2 = [10.0, 20.0], [1.0, 2.0, 4.0]
    known = {}
    for x in index_1:
        for y in index_2:
            first, second = (x + y, 0.5 * x), (2 * y, 0.1 * x + 2 * y)
            known[(x, y)] = first + second + runner.largest([first, second])
    refined = grid.Refined(index_1, index_2, known, 0, True)
    tables = runner.state_tables(refined, family)
    assert tables[0] == ([[11.0, 12.0, 14.0], [21.0, 22.0, 24.0]], [[5.0, 5.0, 5.0], [10.0, 10.0, 10.0]])
    assert tables[1] == ([[2.0, 4.0, 8.0], [2.0, 4.0, 8.0]], [[3.0, 5.0, 9.0], [4.0, 6.0, 10.0]])
    assert tables[None] == ([[11.0, 12.0, 14.0], [21.0, 22.0, 24.0]], [[5.0, 5.0, 9.0], [10.0, 10.0, 10.0]])


def test_families_group_the_states_of_a_related_pin():
    found = runner.families(cells.cell("sg13g2_a21oi_1"))
    assert [(family.name, len(family.states), family.conditional) for family in found] == [
        ("A1->Y", 1, False), ("A2->Y", 1, False), ("B1->Y", 3, True)]
    assert found[2].default.sense == "negative_unate" and not found[2].default.when


def test_indexes_reach_six_nanoseconds_and_600_femtofarads():
    assert runner.extend([18.6, 2507.4], runner.EXTENDED_SLEW_PS) == [18.6, 2507.4, 6000.0]
    assert runner.extend([1.0, 1200.0], runner.EXTENDED_LOAD_FF) == [1.0, 1200.0]
    assert runner.extend([1.0, 600.0], runner.EXTENDED_LOAD_FF) == [1.0, 600.0]


def test_energy_grid_is_refined_on_both_edges_against_five_percent(monkeypatch, tmp_path):
    """A rising-output energy that bends between 100 and 400 ps, and a falling one that is linear."""
    family = runner.families(cells.cell("sg13g2_xor2_1"))[0]
    asked = []

    def fake(setup, states, edge, points, window, root, name):
        asked.append((edge, name, window(10.0, 1.0)))
        if edge == "rise":
            return [[(2.0 + at) * (10.0 + (slew - 250.0) ** 2 / 1e4) + load for slew, load in points] for at in range(len(states))]
        return [[(3.0 + at) * (1.0 + slew / 100.0) for slew, load in points] for at in range(len(states))]

    class Job:
        root = str(tmp_path)
        cell = "sg13g2_xor2_1"

        def setup(self):
            return None

    monkeypatch.setattr(runner.decks, "arc_energies_states", fake)
    settlings = {"rise": runner.Settling(1.0, 100.0, 10.0, 10.0), "fall": runner.Settling(1.0, 100.0, 20.0, 20.0)}
    result = runner.energy(Job(), family, [100.0, 400.0], [1.0, 100.0], settlings)
    found = result["refined"]
    assert found.settled and 250.0 in found.index_1 and found.index_2 == [1.0, 100.0]
    tables = runner.energy_tables(found, family)
    assert tables["rise"][1][found.index_1.index(250.0)] == [3.0 * 10.0 + 1.0, 3.0 * 10.0 + 100.0]
    assert tables["fall"][0][0] == [3.0 * 2.0, 3.0 * 2.0]
    assert {edge for edge, _, _ in asked} == {"rise", "fall"} and len(result["processes"]) == len(asked)
    windows = {edge: window for edge, _, window in asked}
    assert windows == {"rise": runner.ENERGY_WINDOW * 10.0 + runner.WINDOW_FLOOR_PS, "fall": runner.ENERGY_WINDOW * 20.0 + runner.WINDOW_FLOOR_PS}
