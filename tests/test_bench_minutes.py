import bench_minutes


def write_log(root, bench, run, seconds_lines):
    folder = root / "newtap" / "spec" / bench / run
    folder.mkdir(parents=True)
    text = "Circuit: x\n" + "".join(f"Total analysis time (seconds) = {s}\n" for s in seconds_lines)
    (folder / "run.log").write_text(text)


def test_sums_each_bench(tmp_path):
    write_log(tmp_path, "tap", "typ", [120.0])
    write_log(tmp_path, "tap", "ss", [240.0])
    write_log(tmp_path, "wdac", "typ_sample_1", [6.0, 6.0])
    runs = bench_minutes.collect(tmp_path)
    assert sorted(runs) == ["tap", "wdac"]
    assert sum(runs["tap"]) / 60 == 6.0
    assert runs["wdac"] == [12.0]
    assert "| tap | 2 | 6.0 | 0 |" in bench_minutes.table(runs)


def test_log_without_time_is_counted_apart(tmp_path):
    write_log(tmp_path, "range", "typ", [])
    runs = bench_minutes.collect(tmp_path)
    assert runs["range"] == [None]
    assert "| range | 1 | 0.0 | 1 |" in bench_minutes.table(runs)


def test_missing_folder_fails(tmp_path):
    assert bench_minutes.main([str(tmp_path / "none")]) == 1


def test_empty_folder_fails(tmp_path):
    assert bench_minutes.main([str(tmp_path)]) == 1


def test_command_bench_counts_its_own_file_and_not_its_logs(tmp_path):
    write_log(tmp_path, "model", "typ/static", [30.0])
    write_log(tmp_path, "model", "typ/settle", [450.0])
    (tmp_path / "newtap" / "spec" / "model" / "typ" / "cpu_seconds.txt").write_text("600.0\n")
    write_log(tmp_path, "model", "ss/static", [60.0])
    (tmp_path / "newtap" / "spec" / "model" / "ss" / "cpu_seconds.txt").write_text("900\n")
    runs = bench_minutes.collect(tmp_path)
    assert sorted(runs["model"]) == [600.0, 900.0]
    assert "| model | 2 | 25.0 | 0 |" in bench_minutes.table(runs)


def test_garbled_command_file_is_a_run_without_a_time(tmp_path):
    folder = tmp_path / "newtap" / "spec" / "flow" / "typ"
    folder.mkdir(parents=True)
    (folder / "cpu_seconds.txt").write_text("fast\n")
    runs = bench_minutes.collect(tmp_path)
    assert runs["flow"] == [None]
