from elerin import budget


def run(folder, log, text):
    folder.mkdir(parents=True)
    command = "stdbuf -oL ngspice -b run.sp" if log == "run.log" else "bash -c 'python3 benches/noise.py'"
    (folder / f"{log}.cmd").write_text(f"cd {folder} && {command}\n")
    (folder / log).write_text(text)


def test_sums_decks_and_commands(tmp_path):
    run(tmp_path / "spec/gain/tt", "run.log", "Circuit: x\nngspice_cpu_s = 120.50\n")
    run(tmp_path / "spec/noise/tt", "command.log", "input_noise_uvrms = 5\nngspice_cpu_s = 9.50\n")
    count, total, missing = budget.summary(tmp_path)
    assert (count, total, missing) == (2, 130.0, [])


def test_run_without_figure_is_missing(tmp_path):
    run(tmp_path / "spec/gain/tt", "run.log", "ngspice_cpu_s = 1.0\n")
    run(tmp_path / "spec/gain/ss_cold", "run.log", "Error: timestep too small\n")
    pending = tmp_path / "pending"
    pending.write_text("")
    assert budget.summary(tmp_path)[2] == [tmp_path / "spec/gain/ss_cold"]
    assert budget.main(["budget", str(tmp_path), str(pending)]) == 1


def test_over_budget_fails_unless_pending(tmp_path):
    run(tmp_path / "spec/thd/tt", "run.log", f"ngspice_cpu_s = {151 * 60}\n")
    pending = tmp_path / "pending"
    pending.write_text("# open items\n")
    assert budget.main(["budget", str(tmp_path), str(pending)]) == 1
    pending.write_text("cpu_budget  over by a minute\n")
    assert budget.main(["budget", str(tmp_path), str(pending)]) == 0


def test_within_budget_says_so_of_a_pending_row(tmp_path, capsys):
    run(tmp_path / "spec/thd/tt", "run.log", "ngspice_cpu_s = 60\n")
    pending = tmp_path / "pending"
    pending.write_text("cpu_budget  was over\n")
    assert budget.main(["budget", str(tmp_path), str(pending)]) == 0
    assert "no longer holds" in capsys.readouterr().out
    pending.write_text("")
    assert budget.main(["budget", str(tmp_path), str(pending)]) == 0
    assert "no longer holds" not in capsys.readouterr().out


def test_no_runs_fails(tmp_path):
    assert budget.main(["budget", str(tmp_path), str(tmp_path / "pending")]) == 1


def test_fault_folder_counts_its_bench_runs_only(tmp_path):
    fault = tmp_path / "faults/dead_ringamp"
    fault.mkdir(parents=True)
    (fault / "run.log.cmd").write_text("cd copy && signoff run signoff/elerin.toml --only =spec\n")
    (fault / "run.log").write_text("SIGNOFF FAIL\n")
    run(fault / "run/spec/test_mode/tt", "run.log", "ngspice_cpu_s = 40\n")
    assert budget.summary(tmp_path) == (1, 40.0, [])
