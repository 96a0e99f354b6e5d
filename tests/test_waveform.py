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
