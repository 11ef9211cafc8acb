import pytest

from junrot import loop

TCLK = 3.25521e-6


def test_dwa_state_known_answer():
    # pointer 0: 3 units -> 0..2; 5 units -> 3..6 and 0; none; all seven; 2 units -> 1..2
    steps = [([1, 1, 1, 0, 0, 0, 0], 3, 0b0000111),
             ([1, 1, 1, 1, 1, 0, 0], 1, 0b1111001),
             ([0] * 7, 1, 0b0000000),
             ([1] * 7, 1, 0b1111111),
             ([1, 1, 0, 0, 0, 0, 0], 3, 0b0000110)]
    codes = []
    for bits, pointer, sel in steps:
        codes.append(bits)
        assert loop.dwa_state(codes) == (pointer, sel)


def test_dwa_state_counts_ones_not_positions():
    # a bubble code selects as many units as it has ones
    assert loop.dwa_state([[1, 0, 1, 0, 0, 0, 0]]) == (2, 0b0000011)


def test_pieces_start_before_an_even_clock_and_cover_the_run():
    times = loop.boundaries(TCLK)
    assert times[0] == 0.0
    assert times[-1] == pytest.approx(loop.TRAMP + loop.CLOCKS * TCLK)
    assert all(b > a for a, b in zip(times, times[1:]))
    for start in times[1:-1]:
        clock = (start - loop.TRAMP + TCLK / 128) / TCLK
        assert clock == pytest.approx(round(clock))
        assert round(clock) % 2 == 0
        assert round(clock) >= 3      # after the release of RSTN in the third clock


def test_shift_rows_moves_every_scale_and_drops_the_repeated_point(tmp_path):
    path = tmp_path / "piece.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    rows = [[float(x) for x in row.split()] for row in loop.shift_rows(path, 1e-6, 1e-6)]
    assert [row[0] for row in rows] == pytest.approx([1e-6 + 1e-9, 1e-6 + 2e-9])
    assert [row[2] for row in rows] == pytest.approx([1e-6 + 1e-9, 1e-6 + 2e-9])
    assert [row[1] for row in rows] == [2, 3]


def test_initial_conditions_skip_driven_and_internal_nodes():
    names = ["time", "v(vdd)", "v(xdut.v1p)", "v(n.xdut.xm1.nsg13_lv_nmos#gp)", "i(vdd)",
             "v(xdut.xdwa.s0_a)", "v(ph1_s)", "v(ph1)"]
    kinds = ["time", "voltage", "voltage", "voltage", "current", "voltage", "voltage", "voltage"]
    text = loop.initial_conditions(names, kinds, [0, 1.2, 0.61, 0.3, 1e-6, 1.2, 0.0, 0.0])
    assert text.splitlines() == [".ic v(xdut.v1p)=0.61", ".ic v(ph1)=0.0"]


def test_initial_conditions_refuse_nan():
    with pytest.raises(loop.LoopError):
        loop.initial_conditions(["time", "v(a)"], ["time", "voltage"], [0.0, float("nan")])


def test_piece_deck_sets_each_parameter_once():
    base = (".options reltol=1e-3 vntol=1e-5\n.param resume = 0\n.param tfrom = 0\n"
            ".param tto = {tend}\n.param tstep = 1\n\n.control\nset xtrtol=4\ntran\n.endc\n")
    text = loop.piece_deck(base, 1e-6, 2e-6, 0.5, "7e-4", resume=True, xtrtol=7)
    assert "set xtrtol=7\n" in text
    assert ".options reltol=7e-4 vntol=1e-5" in text
    assert ".param resume = 1" in text and ".param tfrom = 1e-06" in text
    assert ".param tto = 2e-06" in text and ".param tstep = 0.5" in text
    assert "\n.include state.ic\n\n.control\n" in text
    with pytest.raises(loop.LoopError):
        loop.piece_deck(base.replace(".param tfrom = 0\n", ""), 0, 1, 1, "1e-3", resume=False)
