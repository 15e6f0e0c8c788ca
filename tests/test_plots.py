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


def test_lock_plot_needs_the_measured_cycles(tmp_path):
    folder = tmp_path / "spec" / "lock" / "tt"
    folder.mkdir(parents=True)
    np.savetxt(folder / "lock_errors_ps.txt", np.zeros(20))
    with pytest.raises(ValueError, match="20 cycles"):
        plots.lock_transient(tmp_path, tmp_path / "lock.png")
    np.savetxt(folder / "lock_errors_ps.txt", np.linspace(30, 0, 60))
    plots.lock_transient(tmp_path, tmp_path / "lock.png")
    assert (tmp_path / "lock.png").stat().st_size > 0


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main(["tuning", "--run", str(tmp_path), "--out", str(tmp_path / "t.png")]) == 1
    assert "plot failed" in capsys.readouterr().err
