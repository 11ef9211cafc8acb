import numpy as np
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
             "v(xdut.xdwa.s0_a)", "v(ph1_s)", "v(ph1)", "i(@n.xdut.xm1.nsg13_lv_nmos[ids])"]
    kinds = ["time", "voltage", "voltage", "voltage", "current", "voltage", "voltage", "voltage", "current"]
    text = loop.initial_conditions(names, kinds, [0, 1.2, 0.61, 0.3, 1e-6, 1.2, 0.0, 0.0, 1e-6])
    assert text.splitlines() == [".ic v(xdut.v1p)=0.61", ".ic v(ph1)=0.0"]


def test_initial_conditions_refuse_nan():
    with pytest.raises(loop.LoopError):
        loop.initial_conditions(["time", "v(a)"], ["time", "voltage"], [0.0, float("nan")])


def test_piece_file_states_each_parameter_once():
    settings = dict(loop.SETTINGS[1], reltol=7e-4, tmax=50e-9, xtrtol=6)
    times = loop.boundaries(TCLK)
    first = loop.piece_file("00", times[0], times[1], TCLK, settings)
    later = loop.piece_file("02", times[2], times[3], TCLK, settings)
    for text in (first, later):
        for name in ("tclk", "tramp", "resume", "tstart", "trelease"):
            assert sum(line.startswith(f".param {name} =") for line in text.splitlines()) == 1
        assert ".options reltol=0.0007 " in text
        assert ".csparam tmax = 5e-08" in text and ".csparam xtrtol = 6" in text
    assert ".param resume = 0" in first and f".param tstart = {loop.TRAMP!r}" in first
    assert ".param resume = 1" in later
    assert f".csparam tlen = {times[3] - times[2]!r}" in later
    tstart = float(later.split(".param tstart = ")[1].split()[0])
    assert tstart == pytest.approx(TCLK / 128)


def test_a_split_piece_starts_its_phases_from_the_last_even_clock():
    # a piece that goes on from 0.3 clock after the start of clock 13: its phases began 1.3 clocks
    # before its own time 0, at clock 12, so that PH3 and PH4 keep their order
    begin = loop.TRAMP + 13.3 * TCLK
    text = loop.piece_file("05_1", begin, begin + 5 * TCLK, TCLK, loop.SETTINGS[1])
    tstart = float(text.split(".param tstart = ")[1].split()[0])
    assert tstart == pytest.approx(-1.3 * TCLK)
    trelease = float(text.split(".param trelease = ")[1].split()[0])
    assert trelease < 0
    with pytest.raises(loop.LoopError):
        loop.piece_file("00_1", loop.TRAMP / 2, TCLK, TCLK, loop.SETTINGS[1])


def test_seam_step_finds_the_largest_change():
    before = {"a": 0.5, "b": 0.30, "c": 1.0}
    after = {"a": 0.5001, "b": 0.2990, "c": 1.0, "d": 7.0}
    step, node = loop.seam_step(before, after)
    assert node == "b" and step == pytest.approx(1e-3)
    step, node = loop.seam_step(after, before)
    assert node == "b" and step == pytest.approx(1e-3)


def test_both_on_takes_the_smaller_current_in_the_worst_window():
    time = np.linspace(0, 4e-9, 4001)
    # one switch on all the time; the other overlaps it for 0.5 ns at 10 uA in the first window and
    # for 1 ns at 20 uA in the second
    on = np.full_like(time, 1e-3)
    other = np.where((time > 0.2e-9) & (time < 0.7e-9), -10e-6, 0.0)
    other = np.where((time > 2.5e-9) & (time < 3.5e-9), 20e-6, other)
    charge = loop.both_on_charge(time, on, other, [0.0, 2e-9, 4e-9])
    assert charge == pytest.approx(20e-15, rel=0.01)
    assert loop.both_on_charge(time, other, on, [0.0, 2e-9, 4e-9]) == pytest.approx(charge)


def test_profile_reads_rusage():
    log = ("Transient iterations = 2254\nAccepted timepoints = 1128\nRejected timepoints = 12\n"
           "Total analysis time (seconds) = 0.5\nTransient load time = 0.4\n")
    found = loop.profile(log)
    assert found["iterations"] == 2254 and found["points"] == 1128 and found["rejected"] == 12
    with pytest.raises(loop.LoopError):
        loop.profile(log.replace("Rejected", "Refused"))


def test_read_raw_rejects_a_file_without_data(tmp_path):
    path = tmp_path / "state.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 0\n")
    with pytest.raises(loop.LoopError):
        loop.read_raw(path)


def write_run(folder, counts, v1_offset=0.0):
    """codes.txt and states.txt of a run with one code a clock of 1 us after a release at 0.5 us."""
    folder.mkdir()
    vdd = 1.2
    codes, states, flash = [], [], []
    for step in range(len(counts) * 100 + 100):
        t = step * 1e-8
        clock, phase = divmod(t / 1e-6, 1)
        ph1 = vdd if phase < 0.45 else 0.0
        ph2 = vdd if 0.5 <= phase < 0.95 else 0.0
        rstn = vdd if t > 0.5e-6 else 0.0
        count = counts[min(int(clock), len(counts) - 1)]
        bits = [vdd if i < count else 0.0 for i in range(7)]
        v1 = 0.01 * clock + v1_offset
        codes.append(" ".join(f"{t:.9e} {v:.9e}" for v in [vdd, ph2, rstn] + bits))
        states.append(" ".join(f"{t:.9e} {v:.9e}" for v in [vdd, ph1, ph2, rstn, 0.6, 0.6 + v1 / 2, 0.6 - v1 / 2,
                                                               0.6, 0.6]))
        # LATCH from 0.47 to 0.9 of a clock; Y 3 mV above comparator 5's threshold of 0.1 V
        latch = vdd if 0.47 <= phase < 0.9 else 0.0
        taps = [0.6 + 0.05 * (k - 3) for k in range(7)]
        flash.append(" ".join(f"{t:.9e} {v:.9e}" for v in [vdd, latch, 0.6 + 0.0515, 0.6 - 0.0515] + taps))
    (folder / "codes.txt").write_text("\n".join(codes) + "\n")
    (folder / "flash.txt").write_text("\n".join(flash) + "\n")
    (folder / "states.txt").write_text("\n".join(states) + "\n")


def test_compare_counts_differing_codes_and_the_largest_output_change(tmp_path):
    write_run(tmp_path / "run", [3, 4, 5, 4, 3])
    write_run(tmp_path / "reference", [3, 4, 6, 4, 3], v1_offset=0.0005)
    found = loop.compare(tmp_path / "run", tmp_path / "reference")
    assert found["codes_compared"] == 5 and found["codes_differ"] == 1
    # the second code differs in T5, whose threshold is TAP5 - TAP1 = 0.2 V against 0.103 V
    assert found["first_differ"] == 1
    assert found["first_differ_margin_mv"] == pytest.approx(97, abs=0.01)
    assert found["v1_diff_mv"] == pytest.approx(0.5, rel=1e-3)
    assert found["v2_diff_mv"] == pytest.approx(0.0, abs=1e-9)
    again = loop.compare(tmp_path / "reference", tmp_path / "run")
    assert again["codes_differ"] == 1 and again["v1_diff_mv"] == pytest.approx(0.5, rel=1e-3)


def test_compare_refuses_runs_of_different_length(tmp_path):
    write_run(tmp_path / "run", [3, 4, 5, 4, 3])
    write_run(tmp_path / "reference", [3, 4, 5])
    with pytest.raises(loop.LoopError):
        loop.compare(tmp_path / "run", tmp_path / "reference")


def test_a_piece_that_goes_on_leaves_only_a_pending_edge_to_the_register():
    codes = [[1, 1, 1, 0, 0, 0, 0], [1, 1, 0, 0, 0, 0, 0], [1, 1, 1, 1, 0, 0, 0]]
    edges = [1e-6, 2e-6, 3e-6]
    every = loop.dwa_state(codes)
    # P2 high: the register took the last edge, and its wrapper ignores the bridge's first rise
    assert loop.resume_state(edges, codes, {"vdd": 1.2, "xdut.p2": 1.2}, 3.5e-6) == every + (True,)
    assert loop.resume_state(edges, codes, {"vdd": 1.2, "xdut.p2": 0.0}, 3.9e-6) == every + (False,)
    # the pin has risen, P2 not yet: the register will take that edge after the start
    assert loop.resume_state(edges, codes, {"vdd": 1.2, "xdut.p2": 0.1}, 3e-6 + 0.2e-9) == \
        loop.dwa_state(codes[:2]) + (False,)
    assert loop.resume_state([], [], {"vdd": 1.2, "xdut.p2": 1.2}, 0.5e-6) == (0, 0, True)
    with pytest.raises(loop.LoopError):
        loop.resume_state(edges, codes, {"vdd": 1.2}, 3.5e-6)


def test_set_changes_one_setting_and_keeps_its_type():
    settings = loop.changed(loop.SETTINGS[0], ["method=trap", "tmax=2.5e-7", "xtrtol=4", "klu=1"])
    assert settings["method"] == "trap" and settings["tmax"] == 2.5e-7
    assert settings["xtrtol"] == 4 and settings["klu"] is True
    assert loop.SETTINGS[0]["method"] == "gear" and loop.SETTINGS[1]["method"] == "trap"
    with pytest.raises(loop.LoopError):
        loop.changed(loop.SETTINGS[0], ["steps=3"])


def test_codes_so_far_are_none_before_the_release(tmp_path):
    write_run(tmp_path / "run", [3, 4, 5])
    edges, codes = loop.codes_so_far(tmp_path / "run" / "codes.txt")
    assert len(codes) == 3 and sum(codes[0]) == 4
    lines = (tmp_path / "run" / "codes.txt").read_text().splitlines()[:40]
    (tmp_path / "early.txt").write_text("\n".join(lines) + "\n")
    assert loop.codes_so_far(tmp_path / "early.txt") == ([], [])
