import numpy as np
import pytest

from model import plots

TABLE = """
                                Constant values
--------------------------------------------------------------------------------
Index   fhi             fmid            flo
--------------------------------------------------------------------------------
0\t5.2e+00\t5.0e+00\t4.8e+00\t
1\t5.1e+00\t4.9e+00\t4.7e+00\t
2\t5.0e+00\t4.8e+00\t4.6e+00\t

--------------------------------------------------------------------------------
Index   stress
--------------------------------------------------------------------------------
0\t1.40e+00\t
1\t1.30e+00\t
2\t1.35e+00\t
"""


def test_columns_come_from_their_own_tables():
    columns = plots.printed_columns(TABLE, ("flo", "fhi", "stress"))
    assert np.allclose(columns["fhi"], [5.2, 5.1, 5.0])
    assert np.allclose(columns["flo"], [4.8, 4.7, 4.6])
    assert np.allclose(columns["stress"], [1.40, 1.30, 1.35])


def test_missing_name_fails():
    with pytest.raises(ValueError, match="fine_lsb"):
        plots.printed_columns(TABLE, ("fhi", "fine_lsb"))


def test_truncated_row_ends_the_table():
    cut = TABLE.replace("2\t5.0e+00\t4.8e+00\t4.6e+00\t", "2\t5.0e+00\t4.8e+00")
    columns = plots.printed_columns(cut, ("fhi",))
    assert columns["fhi"].size == 2


def test_skipped_index_fails():
    with pytest.raises(ValueError, match="row 2 where 1"):
        plots.printed_columns(TABLE.replace("1\t5.1e+00", "2\t5.1e+00"), ("fhi",))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        plots.printed_columns(TABLE.replace("5.1e+00", "5.1e+0x"), ("fhi",))


def lock_folder(tmp_path, cycles, released_after):
    """A lock run folder: reference edges every 6.667 ns, hold falling after the given edge count."""
    folder = tmp_path / "spec" / "lock" / "tt"
    folder.mkdir(parents=True)
    period = 1 / 150e6
    time = np.arange(0, cycles * period, period / 20)
    phase = (time / period) % 1
    ref = np.where((phase > 0.25) & (phase < 0.75), 1.2, 0.0)
    hold = np.where(time < (released_after + 0.1) * period, 1.2, 0.0)
    np.savetxt(folder / "lock.txt", np.column_stack([time, ref, hold]), header="time v(ref) v(hold)", comments="")
    return folder


def test_lock_plot_starts_at_the_release(tmp_path):
    folder = lock_folder(tmp_path, cycles=60, released_after=8)
    np.savetxt(folder / "lock_errors_ps.txt", np.linspace(30, 0, 60))
    plots.lock_transient(tmp_path, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 0


def test_lock_plot_needs_the_measured_cycles(tmp_path):
    folder = lock_folder(tmp_path, cycles=45, released_after=8)
    np.savetxt(folder / "lock_errors_ps.txt", np.zeros(45))
    with pytest.raises(ValueError, match="37 cycles after the release"):
        plots.lock_transient(tmp_path, tmp_path / "lock.png")


def test_lock_plot_needs_one_error_an_edge(tmp_path):
    folder = lock_folder(tmp_path, cycles=60, released_after=8)
    np.savetxt(folder / "lock_errors_ps.txt", np.zeros(59))
    with pytest.raises(ValueError, match="59 errors for 60"):
        plots.lock_transient(tmp_path, tmp_path / "lock.png")


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main(["tuning", "--run", str(tmp_path), "--out", str(tmp_path / "t.png")]) == 1
    assert "plot failed" in capsys.readouterr().err
