import numpy as np

from lomswallowpll.figures import main
from lomswallowpll.spur import spur


def write_run(folder, lock_columns=4):
    times = np.arange(30) * 4e-9
    errors = 160e-12 * np.exp(-times / 30e-9)
    columns = [times, errors, errors * 1.02, 0.36 + 0 * times][:lock_columns]
    np.savetxt(folder / "lock.csv", np.column_stack(columns), delimiter=",", header="a,b,c,d", comments="")
    start = np.linspace(-3e-9, 7e-9, 200)
    np.savetxt(folder / "start.csv", np.column_stack([start, 0.363 + 0 * start, 0.7 * (start < -1e-9)]),
               delimiter=",", header="a,b,c", comments="")


def test_lock_plot_is_drawn(tmp_path):
    write_run(tmp_path)
    image = tmp_path / "lock.png"
    assert main(["lock", str(tmp_path), str(image), "--title", "test"]) == 0
    assert image.stat().st_size > 1000


def test_lock_plot_missing_or_garbled_run_fails(tmp_path):
    assert main(["lock", str(tmp_path / "absent"), str(tmp_path / "a.png"), "--title", "test"]) == 1
    write_run(tmp_path, lock_columns=3)
    assert main(["lock", str(tmp_path), str(tmp_path / "b.png"), "--title", "test"]) == 1
    (tmp_path / "lock.csv").write_text("reference_edge_s,phase_error_s,model_error_s,vctrl_v\n1,2,x,4\n1,2,3,4\n")
    assert main(["lock", str(tmp_path), str(tmp_path / "c.png"), "--title", "test"]) == 1


def test_lock_plot_of_the_split_form_reads_the_ten_cycle_run(tmp_path):
    write_run(tmp_path)
    times = np.arange(10) * 4e-9
    np.savetxt(tmp_path / "ten_cycles.csv", np.column_stack([times, 1e-10 + 0 * times, 1e-10 + 0 * times,
                                                            0.36 + 0 * times]),
               delimiter=",", header="a,b,c,d", comments="")
    assert main(["lock", str(tmp_path), str(tmp_path / "split.png"), "--title", "test"]) == 0
    (tmp_path / "ten_cycles.csv").write_text("a,b,c,d\n1,2,3\n")
    assert main(["lock", str(tmp_path), str(tmp_path / "garbled.png"), "--title", "test"]) == 1


def write_pump_run(folder, printed=None):
    """A pump run folder whose worst spur is N = 24, seed 3, kept in its second lock run."""
    times = np.linspace(0, 8.95e-9, 4000)
    for run, size in ((1, 5e-3), (2, 1e-4)):
        target = folder / f"lock_code18_seed3_run{run}"
        target.mkdir()
        values = 0.35 + 2e-5 * times / 1e-9 + size * np.sin(2 * np.pi * 250e6 * times) ** 3
        np.savetxt(target / "vctrl.txt", np.column_stack([times, values]))
    level = spur(times, values, 250e6, 5.1e9, 2)["sum_dbc"] if printed is None else printed
    (folder / "command.log").write_text(f"kv_n24_ghz_per_v = 5.1\nspur_dbc = {level:.6g}\n"
                                        "spur_worst_n = 24\nspur_worst_seed = 3\n")


def test_spur_plot_is_drawn_from_the_kept_run(tmp_path):
    write_pump_run(tmp_path)
    image = tmp_path / "spur.png"
    assert main(["spur", str(tmp_path), str(image), "--title", "test"]) == 0
    assert image.stat().st_size > 1000


def test_spur_plot_that_disagrees_with_the_bench_fails(tmp_path):
    # the first run's ripple is fifty times larger: reading it would not give the printed spur
    write_pump_run(tmp_path, printed=-20.0)
    assert main(["spur", str(tmp_path), str(tmp_path / "a.png"), "--title", "test"]) == 1


def test_spur_plot_missing_figure_or_run_fails(tmp_path):
    assert main(["spur", str(tmp_path), str(tmp_path / "a.png"), "--title", "test"]) == 1
    write_pump_run(tmp_path)
    log = tmp_path / "command.log"
    log.write_text(log.read_text().replace("spur_worst_seed = 3", "spur_worst_seed = 4"))
    assert main(["spur", str(tmp_path), str(tmp_path / "b.png"), "--title", "test"]) == 1
    log.write_text(log.read_text().replace("spur_worst_seed = 4\n", ""))
    assert main(["spur", str(tmp_path), str(tmp_path / "c.png"), "--title", "test"]) == 1


def write_relock(path, columns=4):
    times = np.arange(-8, 120) * 4e-9
    errors = np.where(times > 0, -60e-12 * np.exp(-times / 40e-9), 0.0)
    divisors = np.where(times > 0, 21, 18)
    data = [times, errors, 0.33 + 0 * times, divisors][:columns]
    np.savetxt(path, np.column_stack(data), delimiter=",", header="time_s,settling_error_s,vctrl_v,divisor",
               comments="")


def test_relock_plot_is_drawn(tmp_path):
    write_relock(tmp_path / "relock.csv")
    image = tmp_path / "relock.png"
    assert main(["relock", str(tmp_path / "relock.csv"), str(image), "--title", "test"]) == 0
    assert image.stat().st_size > 1000


def test_relock_plot_missing_garbled_or_one_sided_trace_fails(tmp_path):
    assert main(["relock", str(tmp_path / "absent.csv"), str(tmp_path / "a.png"), "--title", "test"]) == 1
    write_relock(tmp_path / "short.csv", columns=3)
    assert main(["relock", str(tmp_path / "short.csv"), str(tmp_path / "b.png"), "--title", "test"]) == 1
    # every edge after the change: no N to change from
    np.savetxt(tmp_path / "after.csv", np.column_stack([np.arange(1, 5) * 4e-9, np.zeros(4), np.full(4, 0.33),
                                                         np.full(4, 21)]),
               delimiter=",", header="time_s,settling_error_s,vctrl_v,divisor", comments="")
    assert main(["relock", str(tmp_path / "after.csv"), str(tmp_path / "c.png"), "--title", "test"]) == 1
