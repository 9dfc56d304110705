import seed_table

KEYS = ["step_31_32_mv", "step_hi_mv"]
RUN = "ss_m40C_1v08_local_1"


def write_run(root, seed, text):
    folder = root / f"ss_m40C_1v08_local_1_sample_{seed}"
    folder.mkdir()
    (folder / "run.log").write_text(text)


def test_largest_of_each_key_with_its_seed(tmp_path):
    write_run(tmp_path, 1, "step_31_32_mv = 1.75\nstep_hi_mv = 1.40\n")
    write_run(tmp_path, 2, "step_31_32_mv = 1.40\nstep_hi_mv = 1.75\n")
    runs = seed_table.collect(tmp_path, RUN, KEYS)
    text = seed_table.table(runs, KEYS)
    assert "| largest | 1.75 (seed 1) | 1.75 (seed 2) | 0 of 2 runs without a figure |" in text
    assert "| 1 | 1.75 | 1.4 |  |" in text


def test_order_of_the_seeds_does_not_pick_the_worst(tmp_path):
    write_run(tmp_path, 10, "step_31_32_mv = 0.9\nstep_hi_mv = 1.8\n")
    write_run(tmp_path, 3, "step_31_32_mv = 1.8\nstep_hi_mv = 0.9\n")
    text = seed_table.table(seed_table.collect(tmp_path, RUN, KEYS), KEYS)
    assert "| largest | 1.8 (seed 3) | 1.8 (seed 10) |" in text
    assert text.index("| 3 |") < text.index("| 10 |")


def test_stopped_run_gives_its_reason(tmp_path):
    write_run(tmp_path, 1, "step_31_32_mv = 1.5\nstep_hi_mv = 1.5\n")
    write_run(tmp_path, 4, "doAnalyses: TRAN:  Timestep too small; time = 1.65776e-05\n")
    text = seed_table.table(seed_table.collect(tmp_path, RUN, KEYS), KEYS)
    assert "| 4 |  |  | Timestep too small; time = 1.65776e-05 |" in text
    assert "1 of 2 runs without a figure" in text


def test_garbled_value_fails(tmp_path):
    write_run(tmp_path, 1, "step_31_32_mv = 1.5x\n")
    assert seed_table.main([str(tmp_path), RUN] + KEYS) == 1


def test_missing_folder_fails(tmp_path):
    assert seed_table.main([str(tmp_path / "none"), RUN] + KEYS) == 1


def test_other_corner_is_not_read(tmp_path):
    write_run(tmp_path, 1, "step_31_32_mv = 1.5\nstep_hi_mv = 1.5\n")
    other = tmp_path / "ff_85C_1v32_local_1_sample_2"
    other.mkdir()
    (other / "run.log").write_text("step_31_32_mv = 9.9\nstep_hi_mv = 9.9\n")
    text = seed_table.table(seed_table.collect(tmp_path, RUN, KEYS), KEYS)
    assert "9.9" not in text
