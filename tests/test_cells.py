import pytest

from ifclockstudy import cells, measure

# the corner's first guess of CLK-to-Q, which places the search's edges
GUESS = 150e-12


def test_no_multiplier_on_our_cells():
    for cell in cells.CELLS.values():
        if cell.library == "ulv":
            assert len(cell.devices()) >= (30 if cell.sequential else 4)


def test_a_multiplier_is_refused(tmp_path):
    netlist = tmp_path / "bad.spice"
    text = cells.get("ulv_sdff_1").path.read_text().replace("w=0.42 l=0.15\n", "w=0.42 l=0.15 m=2\n", 1)
    netlist.write_text(text)
    cell = cells.Cell("ulv_sdff_1", "sdff", "sdff", ("CLK", "D", "SI", "SE"), ("Q",), netlist=netlist)
    with pytest.raises(ValueError):
        cell.devices()


def test_shared_sizes():
    plain = {name: (w, l) for name, _, w, l in cells.get("ulv_sdff_1").devices()}
    isolated = {name: (w, l) for name, _, w, l in cells.get("ulv_sdff_iso_1").devices()}
    for name in set(plain) & set(isolated):
        assert plain[name] == isolated[name]


def test_next_state():
    cell = cells.get("ulv_sdff_1")
    assert cell.next_value(dict(D=1, SI=0, SE=0)) == 1
    assert cell.next_value(dict(D=1, SI=0, SE=1)) == 0
    assert cell.next_value(dict(D=0, SI=1, SE=1)) == 1


def test_select_pin_is_searched_storing_either_level():
    cell = cells.get("ulv_sdff_1")
    assert measure.constraint_states(cell, "SE") == [dict(D=0, SI=1), dict(D=1, SI=0)]
    assert measure.constraint_states(cell, "D") == [dict(SI=0, SE=0), dict(SI=1, SE=0)]


def test_a_table_entry_takes_the_greater_state_in_both_orders():
    for states in ([1e-12, 5e-12], [5e-12, 1e-12]):
        table = dict(index_1=[1.0], index_2=[2.0], entries={(1.0, 2.0): dict(states=states)},
                     spec=dict(states=[{}, {}]))
        assert measure.grid_values(table) == [[5e-12]]


def test_search_rows_start_from_what_the_post_capture_level_stores():
    cell = cells.get("ulv_sdff_1")
    setup = measure.search(cell, 1.8, "SE", "setup", "rise", dict(D=1, SI=0), 1e-11, 1e-11, 0.0, 1e-12, GUESS)
    hold = measure.search(cell, 1.8, "SE", "hold", "rise", dict(D=1, SI=0), 1e-11, 1e-11, 0.0, 1e-12, GUESS)
    # SE high stores SI, 0, and s1 holds the inverse of the stored value in this cell
    for row in (setup, hold):
        assert row["ic_s1"] == pytest.approx(1.8)
        assert (row["SE_vs"], row["SE_v0"], row["SE_v1"]) == (1.8, 0.0, 1.8)
    # setup moves SE low and then writes 1, hold writes 0 and then moves SE low
    assert setup["expect"] == 0 and setup["prior"] == 1
    assert hold["expect"] == 1 and hold["sign"] == -1 and hold["prior"] == 0
    with pytest.raises(ValueError):
        measure.search(cell, 1.8, "D", "setup", "rise", dict(SI=0, SE=1), 1e-11, 1e-11, 0.0, 1e-12, GUESS)
