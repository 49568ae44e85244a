import math

import pytest

from cusp_cells import benches
from cusp_cells.benches import BenchError
from cusp_cells.cells import CELLS, Cell
from cusp_cells.design import LO_QUAD
from cusp_cells.params import MimParams, MirrorParams, PairParams

DECKS = {
    "pair": (benches.pair_deck, "diff_pair_n"),
    "mirror": (benches.mirror_deck, "current_mirror"),
    "quad": (benches.quad_deck, "lo_quad"),
    "mimarray": (benches.mim_deck, "mim_array"),
}


def renamed(cell, name, ports=None):
    return Cell(name, ports or cell.ports, cell.schematic, cell.layout, cell.params)


def block_nodes(deck, name):
    """Nodes that the elements of one cell's block in the deck are wired to."""
    lines = deck.split("\n")
    start = next(index for index, line in enumerate(lines) if line == f"* {name}" or line.startswith(f"* {name}:"))
    nodes = set()
    for line in lines[start + 1:]:
        if not line.strip():
            break
        words = line.split()
        nodes.update(words[1:-1] if words[0].startswith("x") else words[1:3])
    return nodes


@pytest.mark.parametrize("bench", DECKS)
def test_a_deck_needs_a_cell(bench):
    make, _ = DECKS[bench]
    with pytest.raises(BenchError, match=f"a {bench} bench needs at least one cell"):
        make([])


@pytest.mark.parametrize("bench, stranger", [
    ("pair", "current_mirror"),
    ("mirror", "diff_pair_p"),
    ("quad", "mim_array"),
    ("mimarray", "lo_quad"),
    ("pair", "guard_ring"),
    ("mimarray", "gilbert_mixer"),
])
def test_a_cell_of_another_kind_is_refused(bench, stranger):
    make, cell = DECKS[bench]
    with pytest.raises(BenchError, match=f"{stranger} is not a {bench} cell"):
        make([CELLS[cell], CELLS[stranger]])


@pytest.mark.parametrize("bench", DECKS)
def test_a_cell_twice_is_refused(bench):
    make, cell = DECKS[bench]
    with pytest.raises(BenchError, match=f"{cell} is in the bench twice"):
        make([CELLS[cell], CELLS[cell]])


@pytest.mark.parametrize("name", ["Pair", "1pair", "pair-1", ""])
def test_a_cell_name_outside_the_node_alphabet_is_refused(name):
    with pytest.raises(BenchError, match="is not lower-case letters"):
        benches.pair_deck([renamed(CELLS["diff_pair_n"], name)])


@pytest.mark.parametrize("bench", DECKS)
def test_a_port_with_no_bench_node_is_refused(bench):
    make, name = DECKS[bench]
    cell = CELLS[name]
    with pytest.raises(BenchError, match=f"{name}: the bench has no node for port spare"):
        make([renamed(cell, name, cell.ports + ("spare",))])


@pytest.mark.parametrize("current", [0, 0.0, -1e-3, math.nan, math.inf, True, "1e-3"])
@pytest.mark.parametrize("make, cell", [(benches.pair_deck, "diff_pair_n"), (benches.mirror_deck, "current_mirror")])
def test_a_bench_current_that_is_not_a_positive_number_is_refused(make, cell, current):
    with pytest.raises(BenchError, match=f"{cell}: bench current .* is not a positive number of amperes"):
        make([CELLS[cell]], {cell: current})


def test_default_currents_are_the_mixers():
    assert benches.pair_current(CELLS["diff_pair_n"].params) == 1.8e-3
    assert benches.pair_current(CELLS["diff_pair_p"].params) == 1.1e-3
    assert benches.mirror_current(CELLS["current_mirror"].params) == 11e-6
    assert "itail_diff_pair_n s_diff_pair_n 0 0.0018\n" in benches.pair_deck([CELLS["diff_pair_n"]])
    assert "itail_diff_pair_p vdd s_diff_pair_p 0.0011\n" in benches.pair_deck([CELLS["diff_pair_p"]])
    assert "iref_current_mirror sink_current_mirror 0 1.1e-05\n" in benches.mirror_deck([CELLS["current_mirror"]])


@pytest.mark.parametrize("params, current", [
    (PairParams("nmos", 4.0, 0.13, 8), 0.9e-3),
    (PairParams("nmos", 2.0, 0.13, 16), 0.9e-3),
    (PairParams("nmos", 4.0, 0.26, 16), 0.9e-3),
    (PairParams("pmos", 4.0, 0.13, 8), 0.55e-3),
    (PairParams("pmos", 4.0, 0.13, 32), 2.2e-3),
])
def test_pair_current_scales_with_w_over_l(params, current):
    assert benches.pair_current(params) == pytest.approx(current, rel=1e-12)


@pytest.mark.parametrize("params, current", [
    (MirrorParams("pmos", 4.0, 0.5, (1, 1), unit_fingers=1), 5.5e-6),
    (MirrorParams("pmos", 8.0, 1.0, (1, 1), unit_fingers=1), 5.5e-6),
    (MirrorParams("nmos", 8.0, 0.5, (1, 3), unit_fingers=2), 22e-6),
    (MirrorParams("nmos", 8.0, 0.5, (2, 1), unit_fingers=1), 22e-6),
])
def test_mirror_current_scales_with_the_references_w_over_l(params, current):
    assert benches.mirror_current(params) == pytest.approx(current, rel=1e-12)


def test_a_given_current_is_the_one_in_the_deck():
    deck = benches.pair_deck([CELLS["diff_pair_n"], CELLS["diff_pair_p"]], {"diff_pair_p": 2e-3})
    assert "itail_diff_pair_n s_diff_pair_n 0 0.0018\n" in deck
    assert "itail_diff_pair_p vdd s_diff_pair_p 0.002\n" in deck
    deck = benches.mirror_deck([CELLS["current_mirror"]], {"current_mirror": 25e-6})
    assert "iref_current_mirror sink_current_mirror 0 2.5e-05\n" in deck


def test_drawn_lines_follow_the_cells():
    mirror = benches.mirror_deck([CELLS["current_mirror"], CELLS["size_mirror_n_two"]])
    assert ('echo "current_mirror device=pmos ref=1 out1=1 out2=5 out3=2 out4=2" > mirror.drawn\n'
            'echo "size_mirror_n_two device=nmos ref=1 out1=1 out2=1" >> mirror.drawn\n') in mirror
    pair = benches.pair_deck([CELLS["diff_pair_p"], CELLS["diff_pair_n"]])
    assert 'echo "diff_pair_p device=pmos" > pair.drawn\necho "diff_pair_n device=nmos" >> pair.drawn\n' in pair
    assert 'echo "lo_quad" > quad.drawn\n' in benches.quad_deck([CELLS["lo_quad"]])
    assert 'echo "mim_array p=8 n=8" > mimarray.drawn\n' in benches.mim_deck([CELLS["mim_array"]])


def test_instances_follow_the_port_order():
    deck = benches.mirror_deck([CELLS["size_mirror_n_two"]])
    assert ("xsize_mirror_n_two ref_size_mirror_n_two out1_size_mirror_n_two out2_size_mirror_n_two vss "
            "size_mirror_n_two\n") in deck
    deck = benches.mim_deck([CELLS["mim_array"]])
    assert "xmim_array top1_mim_array top2_mim_array bot1_mim_array bot2_mim_array 0 mim_array\n" in deck


def test_write_benches_writes_one_deck_of_each_kind(tmp_path):
    cells = [CELLS[name] for name in ("diff_pair_n", "guard_ring", "current_mirror", "diff_pair_p", "lo_quad",
                                      "gilbert_mixer", "mim_array")]
    paths = benches.write_benches(cells, tmp_path / "benches", {"diff_pair_n": 2e-3})
    assert sorted(paths) == ["mimarray", "mirror", "pair", "quad"]
    assert sorted(path.name for path in (tmp_path / "benches").iterdir()) == ["mimarray.sp", "mirror.sp", "pair.sp",
                                                                                "quad.sp"]
    assert paths["pair"].read_text() == benches.pair_deck([CELLS["diff_pair_n"], CELLS["diff_pair_p"]],
                                                          {"diff_pair_n": 2e-3})
    assert paths["mimarray"].read_text() == benches.mim_deck([CELLS["mim_array"]])


def test_write_benches_writes_nothing_when_a_cell_is_refused(tmp_path):
    with pytest.raises(BenchError, match="bench current"):
        benches.write_benches([CELLS["lo_quad"], CELLS["current_mirror"]], tmp_path, {"current_mirror": -1.0})
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("bench", DECKS)
def test_two_cells_share_only_the_rails(bench):
    make, name = DECKS[bench]
    cell = CELLS[name]
    deck = make([cell, renamed(cell, f"{name}_two")])
    shared = block_nodes(deck, name) & block_nodes(deck, f"{name}_two")
    assert shared <= {"0", "vdd", "vss", "lop", "lon"}


def test_quad_nodes_of_cells_named_as_one_anothers_nodes_are_apart():
    quad = CELLS["lo_quad"]
    deck = benches.quad_deck([Cell("q", quad.ports, None, None, LO_QUAD), Cell("drive_q", quad.ports, None, None,
                                                                               LO_QUAD)])
    assert block_nodes(deck, "q") & block_nodes(deck, "drive_q") <= {"0", "vss", "lop", "lon"}


def test_mim_nodes_of_groups_with_underscores_are_apart():
    first = MimParams(7.0, 2, 2, (("a_b", "x"), ("x", "a_b")), 1)
    second = MimParams(7.0, 2, 2, (("a", "y"), ("y", "a")), 1)
    deck = benches.mim_deck([Cell("m", tuple(first.ports), None, None, first),
                             Cell("b_m", tuple(second.ports), None, None, second)])
    assert block_nodes(deck, "m") & block_nodes(deck, "b_m") <= {"0"}


def test_pair_sense_of_each_device():
    deck = benches.pair_deck([CELLS["diff_pair_n"], CELLS["diff_pair_p"]])
    assert "vdp_diff_pair_n cm_diff_pair_n dp_diff_pair_n 0\n" in deck
    assert "vdp_diff_pair_p dp_diff_pair_p cm_diff_pair_p 0\n" in deck
