"""Post scripts on broken input"""

import math

import numpy as np
import pytest

from benches import conversion_gain, lo_feedthrough, startup, two_tone
from comseg import bench

import posts

SCRIPTS = {module.__name__.split(".")[-1]: module for module in (conversion_gain, lo_feedthrough, two_tone, startup)}


def table(columns, samples=400, seed=1):
    """A well-formed wrdata file body of the given vectors, with plain finite values."""
    rng = np.random.default_rng(seed)
    time = np.sort(rng.uniform(0, 1e-8, samples))
    return time, [rng.normal(size=samples) for _ in columns]


@pytest.fixture(params=sorted(SCRIPTS))
def script(request):
    return SCRIPTS[request.param]


def test_missing_file_is_refused(tmp_path, capsys, script):
    posts.refused(script, capsys, tmp_path / script.DATA_FILE, "no such waveform file")


def test_empty_file_is_refused(tmp_path, capsys, script):
    path = tmp_path / script.DATA_FILE
    path.write_text("")
    posts.refused(script, capsys, path, "fewer than two samples")


def test_garbled_line_is_refused(tmp_path, capsys, script):
    time, values = table(script.COLUMNS)
    path = posts.write(tmp_path / script.DATA_FILE, time, *values)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    posts.refused(script, capsys, path, ":101: unparsed line")


def test_too_few_columns_are_refused(tmp_path, capsys, script):
    time, values = table(script.COLUMNS)
    path = posts.write(tmp_path / script.DATA_FILE, time, *values[:-1])
    posts.refused(script, capsys, path, f"{2 * len(values) - 2} fields, expected {2 * len(values)}")


def test_undecodable_file_is_refused(tmp_path, capsys, script):
    path = tmp_path / script.DATA_FILE
    path.write_bytes(b"\xff\xfe\x00 0.0 1.0\n")
    posts.refused(script, capsys, path, "can't decode")


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf], ids=str)
def test_value_that_is_not_finite_is_refused(tmp_path, capsys, script, bad):
    for index, column in enumerate(script.COLUMNS):
        time, values = table(script.COLUMNS)
        values[index][200] = bad
        posts.refused(script, capsys, posts.write(tmp_path / script.DATA_FILE, time, *values), f"{column} is {bad} at sample 201")


def test_time_that_is_not_finite_is_refused(tmp_path, capsys, script):
    time, values = table(script.COLUMNS)
    time[-1] = math.nan
    posts.refused(script, capsys, posts.write(tmp_path / script.DATA_FILE, time, *values), "time is nan at sample 400")


def test_no_signoff_dir_and_no_argument_is_refused(capsys, monkeypatch, script):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert script.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_two_arguments_are_refused(tmp_path, capsys, script):
    assert script.main([str(tmp_path), str(tmp_path)]) == 1
    assert "usage: python3 benches/" in capsys.readouterr().err


def test_refusal_exits_one_when_run_as_signoff_runs_it(tmp_path, script):
    name = script.__name__.split(".")[-1]
    result = posts.script(name, folder=tmp_path)
    assert result.returncode == 1
    assert f"{name}: error:" in result.stderr and "no such waveform file" in result.stderr


# the shared runner

def test_folder_argument_reads_the_bench_file(tmp_path):
    assert bench.waveform_path([str(tmp_path)], "x.txt", "benches/x.py") == tmp_path / "x.txt"
    assert bench.waveform_path([str(tmp_path / "y.txt")], "x.txt", "benches/x.py") == tmp_path / "y.txt"


def test_figure_that_is_not_finite_is_refused(tmp_path, capsys):
    code = bench.run("x", "x.txt", lambda path: {"good": 1.0, "bad": math.inf}, [str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 1
    assert "x: error: bad is inf" in captured.err
    assert captured.out == ""


def test_figures_print_in_order(tmp_path, capsys):
    assert bench.run("x", "x.txt", lambda path: {"second": 2.5, "first": -1e-9}, [str(tmp_path)]) == 0
    assert capsys.readouterr().out == "second = 2.5\nfirst = -1e-09\n"


def test_too_many_columns_are_refused(tmp_path, capsys, script):
    time, values = table(script.COLUMNS)
    path = posts.write(tmp_path / script.DATA_FILE, time, *values, values[0])
    posts.refused(script, capsys, path, f"{2 * len(values) + 2} fields, expected {2 * len(values)}")


@pytest.mark.parametrize("periods, expected", [(12.0, 12), (12.019, 12), (11.981, 12), (0.01, 0)])
def test_edge_near_an_lo_edge_takes_its_period(periods, expected):
    assert bench.on_lo_grid(periods / 915e6, "the edge", 915e6, 0.02) == expected


@pytest.mark.parametrize("periods", [12.021, 11.979, 12.5])
def test_edge_off_the_lo_grid_is_refused(periods):
    with pytest.raises(bench.BenchError, match="the edge at .* off the whole-period grid by more than 0.02"):
        bench.on_lo_grid(periods / 915e6, "the edge", 915e6, 0.02)
