import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import bench_cpu  # noqa: E402

ROOT = "/work/clone/build/signoff"


def test_each_process_counts_its_largest_sample():
    lines = [
        f"101 200 {ROOT}/bobreso/spec/osc/tt",
        f"101 900 {ROOT}/bobreso/spec/osc/tt",
        f"102 300 {ROOT}/bobreso/spec/osc/ss_cold",
        f"103 50 {ROOT}/bobreso/spec/duty/tt_sample_1",
        f"102 100 {ROOT}/bobreso/spec/osc/ss_cold",
        f"104 40 {ROOT}/osc_core/spec/loop/tt",
    ]
    benches = bench_cpu.bench_seconds(lines, 100)
    assert benches == {("bobreso", "osc"): (2, 12.0), ("bobreso", "duty"): (1, 0.5), ("osc_core", "loop"): (1, 0.4)}


def test_two_decks_of_one_command_run_add_up_as_one_run():
    lines = [f"201 100 {ROOT}/bobreso/spec/model/tt", f"202 300 {ROOT}/bobreso/spec/model/tt"]
    assert bench_cpu.bench_seconds(lines, 100) == {("bobreso", "model"): (1, 4.0)}


def test_runs_on_a_faulty_copy_count_as_planted_faults():
    lines = [f"401 100 {ROOT}/bobreso/faults/ptat_open/run/spec/bias_startup/tt",
             f"402 200 {ROOT}/bobreso/faults/load_scale/run/spec/model_growth/tt",
             f"403 400 {ROOT}/bobreso/spec/bias_startup/tt"]
    assert bench_cpu.bench_seconds(lines, 100) == {("bobreso", "planted faults"): (2, 3.0),
                                                  ("bobreso", "bias_startup"): (1, 4.0)}


def test_processes_outside_a_run_folder_are_left_out():
    lines = [f"301 500 /tmp/scratch", f"302 100 {ROOT}/bobreso/spec/loop/ff_cold"]
    assert bench_cpu.bench_seconds(lines, 100) == {("bobreso", "loop"): (1, 1.0)}


@pytest.mark.parametrize("lines", [
    ["101 200"],
    ["101 2x0 /work/clone/build/signoff/bobreso/spec/osc/tt"],
    ["/work/clone/build/signoff/bobreso/spec/osc/tt 101 200"],
    [],
    ["301 500 /tmp/scratch"],
])
def test_garbled_or_empty_samples_fail(lines):
    with pytest.raises(bench_cpu.SampleError):
        bench_cpu.bench_seconds(lines, 100)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        bench_cpu.table(tmp_path / "absent.txt")


def test_this_process_is_sampled_with_its_folder():
    name = Path("/proc/self/comm").read_text().strip()
    for _ in range(200000):
        pass
    found = {pid: (ticks, folder) for pid, ticks, folder in bench_cpu.processes(name)}
    ticks, folder = found[str(os.getpid())]
    assert ticks > 0
    assert folder == os.getcwd()
