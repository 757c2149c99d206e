import os

import pytest

from stadac_measure.errors import MeasureError
from stadac_measure.run_time import main, run_times, table


def write(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_each_run_counts_from_its_first_command_to_its_last_file(tmp_path):
    run = tmp_path / "stadac" / "spec" / "sine" / "tt"
    write(run / "run.sp", 0)
    write(run / "run.log.cmd", 10)
    write(run / "out.txt", 610)
    write(run / "post.log.cmd", 615)
    write(run / "post.log", 640)
    assert run_times(tmp_path) == {("stadac", "sine"): (pytest.approx(10.5), 1)}


def test_runs_add_up_by_bench_fault_and_cell(tmp_path):
    for corner, start in (("tt", 0), ("ss_cold", 100)):
        write(tmp_path / "stadac" / "spec" / "static" / corner / "run.log.cmd", start)
        write(tmp_path / "stadac" / "spec" / "static" / corner / "out.txt", start + 60)
    fault = tmp_path / "stadac" / "faults" / "miller_small" / "spec" / "loop" / "tt"
    write(fault / "run.log.cmd", 0)
    write(fault / "out.txt", 30)
    write(tmp_path / "array" / "cells" / "stadac_array" / "extract.log.cmd", 0)
    write(tmp_path / "array" / "cells" / "stadac_array" / "extract.log", 120)
    times = run_times(tmp_path)
    assert times[("stadac", "static")] == (pytest.approx(2.0), 2)
    assert times[("stadac", "fault miller_small")] == (pytest.approx(0.5), 1)
    assert times[("array", "cell stadac_array")] == (pytest.approx(2.0), 1)
    assert table(times).splitlines()[-1].split() == ["all", "4", "4.5"]


def test_no_run_folder_fails(tmp_path, capsys):
    (tmp_path / "stadac" / "spec").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no run folder"):
        run_times(tmp_path)
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "absent")])
    assert stop.value.code == 1 and capsys.readouterr().out.startswith("Error: run_time:")
