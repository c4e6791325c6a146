import pytest

from watnel import cpu_times, measure


def command_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def deck_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "ngspice_cpu.txt").write_text(
        f"    TIME COMMAND\n      7 ngspice -b /elsewhere/run.sp\n{seconds:7.0f} ngspice -b {(folder / 'run.sp').resolve()}\n")


def test_runs_add_up_by_bench_and_corner(tmp_path):
    print("cpu times: two tuning runs at typical, one at fast_hot, one deck")
    command_run(tmp_path / "spec/tuning/typical_vint_0.3", "trim_code = 11\nmin_step_pct = 13\ncpu_s = 300.5\n")
    command_run(tmp_path / "spec/tuning/typical_vint_0.8", "cpu_s = 120\n")
    command_run(tmp_path / "spec/tuning/fast_hot_vint_0.3", "cpu_s = 90\n")
    deck_run(tmp_path / "spec/startup/slow_cold", 42.0)
    table = cpu_times.collect(tmp_path)
    assert table[("spec", "tuning", "typical")] == (pytest.approx(420.5), 2, ("cpu",))
    assert table[("spec", "tuning", "fast_hot")] == (pytest.approx(90.0), 1, ("cpu",))
    assert table[("spec", "startup", "slow_cold")] == (pytest.approx(42.0), 1, ("ngspice",))


def test_fault_runs_keep_their_part(tmp_path):
    command_run(tmp_path / "faults/leak_wiring/spec/model/typical", "cpu_s = 200\n")
    table = cpu_times.collect(tmp_path)
    assert table[("faults/leak_wiring/spec", "model", "typical")][0] == pytest.approx(200.0)


def test_garbled_cpu_time_fails(tmp_path):
    command_run(tmp_path / "spec/rate/typical", "cpu_s = lots\n")
    with pytest.raises(measure.MeasurementError, match="cpu_s"):
        cpu_times.collect(tmp_path)


def test_unknown_corner_fails(tmp_path):
    command_run(tmp_path / "spec/rate/nokit_corner", "cpu_s = 3\n")
    with pytest.raises(measure.MeasurementError, match="corner"):
        cpu_times.collect(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no run folder"):
        cpu_times.collect(tmp_path / "absent")
    assert cpu_times.main([str(tmp_path), str(tmp_path / "out.md"), "absent"]) == 1


def test_deck_without_its_cpu_record_fails(tmp_path):
    (tmp_path / "spec/startup/typical").mkdir(parents=True)
    (tmp_path / "spec/startup/typical/run.sp").write_text("* deck\n")
    with pytest.raises(measure.MeasurementError, match="CPU record"):
        cpu_times.collect(tmp_path)


def test_deck_record_of_other_runs_only_fails(tmp_path):
    deck_run(tmp_path / "spec/startup/typical", 5)
    record = tmp_path / "spec/startup/typical/ngspice_cpu.txt"
    record.write_text("    TIME COMMAND\n      7 ngspice -b /elsewhere/run.sp\n")
    with pytest.raises(measure.MeasurementError, match="no line"):
        cpu_times.collect(tmp_path)


def test_a_nested_signoff_log_is_no_run(tmp_path):
    (tmp_path / "faults/leak_wiring").mkdir(parents=True)
    (tmp_path / "faults/leak_wiring/run.log").write_text("SIGNOFF FAIL watnel\n")
    command_run(tmp_path / "faults/leak_wiring/run/spec/model/typical", "cpu_s = 200\n")
    assert list(cpu_times.collect(tmp_path)) == [("faults/leak_wiring/run/spec", "model", "typical")]
