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
