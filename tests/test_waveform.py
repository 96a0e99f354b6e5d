import numpy as np
import pytest

from sar10.waveform import done_codes, read_columns


def write_table(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_codes_are_read_at_each_done(tmp_path):
    time = np.arange(0, 4e-6, 5e-9)
    done = np.where((time % 2e-6 > 1.2e-6) & (time % 2e-6 < 1.325e-6), 1.8, 0.0)
    code = np.where(time < 2e-6, 0b1000000001, 0b0111111110)
    bits = [1.8 * ((code >> bit) & 1) for bit in range(9, -1, -1)]
    path = tmp_path / "codes.txt"
    write_table(path, time, [done] + bits)

    read_time, vectors = read_columns(path, 11)
    edges, codes = done_codes(read_time, vectors[0], vectors[1:])
    assert list(codes) == [0b1000000001, 0b0111111110]
    assert edges == pytest.approx([1.205e-6, 3.205e-6], abs=6e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        read_columns(tmp_path / "absent.txt", 11)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 1 0 x\n1e-9 1 1e-9 1\n")
    with pytest.raises(SystemExit):
        read_columns(path, 2)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "codes.txt"
    write_table(path, np.arange(4.0), [np.zeros(4)])
    with pytest.raises(SystemExit, match="columns"):
        read_columns(path, 11)


def test_done_that_never_toggles_fails():
    time = np.arange(10.0)
    with pytest.raises(SystemExit, match="DONE"):
        done_codes(time, np.zeros(10), [np.zeros(10)] * 10)


def clean_record(tmp_path, points=50):
    time = np.arange(points) * 5e-9
    done = np.where(np.arange(points) % 20 == 10, 1.8, 0.0)
    path = tmp_path / "codes.txt"
    write_table(path, time, [done, np.zeros(points)])
    return path, np.loadtxt(path)


def rewrite(path, table):
    np.savetxt(path, table)
    return path


def test_clean_record_reads(tmp_path):
    path, table = clean_record(tmp_path)
    time, vectors = read_columns(path, 2)
    assert np.array_equal(time, table[:, 0])
    assert vectors.shape == (2, 50)


def test_record_without_the_linearize_step_reads(tmp_path):
    # ngspice's own steps: uneven, as small as a picosecond, still increasing
    time = np.cumsum(np.r_[0.0, np.geomspace(1e-12, 5e-9, 40)])
    path = tmp_path / "codes.txt"
    write_table(path, time, [np.sin(time * 1e8), np.cos(time * 1e8)])
    read_time, _ = read_columns(path, 2)
    assert np.all(np.diff(read_time) > 0)


@pytest.mark.parametrize("point, value", [(20, 95e-9), (20, 80e-9), (1, 0.0)])
def test_time_that_does_not_increase_fails(tmp_path, point, value):
    path, table = clean_record(tmp_path)
    table[point, [0, 2]] = value
    with pytest.raises(SystemExit, match=f"codes.txt: time does not increase at point {point + 1}"):
        read_columns(rewrite(path, table), 2)


def test_vectors_on_different_time_bases_fail(tmp_path):
    path, table = clean_record(tmp_path)
    table[30, 2] += 1e-12
    with pytest.raises(SystemExit, match="column 3 is another time base .* line 31"):
        read_columns(rewrite(path, table), 2)


@pytest.mark.parametrize("column", [0, 1, 2, 3])
@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_nan_or_infinity_anywhere_fails(tmp_path, column, value):
    path, table = clean_record(tmp_path)
    table[7, column] = value
    with pytest.raises(SystemExit, match=f"codes.txt: .* at line 8, column {column + 1}, not a finite"):
        read_columns(rewrite(path, table), 2)


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(SystemExit, match="codes.txt: empty"):
        read_columns(path, 2)


def test_file_of_one_point_fails(tmp_path):
    path, table = clean_record(tmp_path)
    with pytest.raises(SystemExit, match="1 time points, at least 2"):
        read_columns(rewrite(path, table[:1]), 2)


def test_file_cut_inside_a_line_fails(tmp_path):
    path, _ = clean_record(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + [" ".join(lines[10].split()[:2])]) + "\n")
    with pytest.raises(SystemExit, match="codes.txt: unreadable"):
        read_columns(path, 2)


def test_done_codes_refuse_a_time_that_falls():
    time = np.arange(10.0)
    time[4] = 2.0
    done = np.r_[np.zeros(5), np.ones(5)]
    with pytest.raises(SystemExit, match="time does not increase at point 5"):
        done_codes(time, done, [done] * 10)


def test_done_codes_refuse_nan_and_unequal_lengths():
    time = np.arange(10.0)
    done = np.r_[np.zeros(5), np.ones(5)]
    bits = [done.copy() for _ in range(10)]
    bits[3][6] = np.nan
    with pytest.raises(SystemExit, match="vector 5 is nan at point 7"):
        done_codes(time, done, bits)
    with pytest.raises(SystemExit, match="vector 2 has 9 points, time has 10"):
        done_codes(time, done, [done[:9]] * 10)
