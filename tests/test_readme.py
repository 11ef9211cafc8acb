import pytest

from junrot import readme

CONFIGURATION = {
    "kind": "models",
    "specs": {"Mean code": {"figure": "loop.error_mv"}, "Gain": {"figure": "ota1_dc.gain_db"},
              "Noise": {"figure": "model.noise_uvrms"}, "Slack": {"figure": "dwa_flow.setup_slack_ns"}},
    "benches": {"loop": {"integrator1_core", "ota2"}, "ota1_dc": set()},
    "drawn": {"integrator1_core"},
}


@pytest.mark.parametrize("row, expected", [("Mean code", "schematic, extracted core of integrator 1"),
                                           ("Gain", "schematic"), ("Noise", "model"), ("Slack", "logic")])
def test_source_of_each_row(row, expected):
    assert readme.source({"Row": row}, CONFIGURATION) == expected


def test_analog_rows_come_from_the_extracted_core():
    assert readme.source({"Row": "Gain"}, dict(CONFIGURATION, kind="analog")) == "extracted core"


def test_unknown_row_fails():
    with pytest.raises(readme.ReadmeError):
        readme.source({"Row": "Offset"}, CONFIGURATION)


def test_run_line_names_commit_and_tree(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n")
    (tmp_path / "tree").write_text("modified\n")
    assert "commit abc1234, a tree with uncommitted changes" in readme.run_line(tmp_path)
    (tmp_path / "tree").write_text("perhaps\n")
    with pytest.raises(readme.ReadmeError):
        readme.run_line(tmp_path)
    (tmp_path / "commit").unlink()
    with pytest.raises(readme.ReadmeError):
        readme.run_line(tmp_path)


def test_table_with_a_short_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Status |\n|---|---|---|---|---|---|\n| a | b | c |\n")
    with pytest.raises(readme.ReadmeError):
        readme.read_table(path)


def test_configuration_follows_its_include(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "analog"\n[[spec]]\nname = "s"\nabout = "Settling"\n'
                                         'figure = "settle.error_pct"\n')
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n[[cell]]\nname = "core"\n'
                                         'layout = "core.gds"\n[[bench]]\nname = "settle"\ncell = "core"\n')
    found = readme.read_configuration("config.toml", tmp_path)
    assert found["kind"] == "analog" and found["drawn"] == {"core"}
    assert found["benches"]["settle"] == {"core"} and "Settling" in found["specs"]


def test_loop_cpu_gives_the_range_of_the_runs(tmp_path):
    from junrot import readme
    for name, cpu in (("tt_a", "1190.5"), ("tt_b", "849.2")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(f"piece 00: ...\ncpu_s = {cpu}\ncpu_s_clock = 7.3\n")
    assert "849 to 1190 s" in readme.loop_cpu(tmp_path)


def test_loop_cpu_refuses_no_runs_and_garbled_lines(tmp_path):
    import pytest
    from junrot import readme
    with pytest.raises(readme.ReadmeError):
        readme.loop_cpu(tmp_path)
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "command.log").write_text("cpu_s = fast\n")
    with pytest.raises(readme.ReadmeError):
        readme.loop_cpu(tmp_path)
