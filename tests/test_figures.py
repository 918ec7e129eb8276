import numpy as np

from lomswallowpll.figures import main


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
