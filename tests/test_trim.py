import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sar10 import trim

ROOT = Path(__file__).resolve().parents[1]
STEP_LSB = 0.6


def converter_reader(threshold_at_zero_word, noise_lsb=0.0, reads=200, seed=7, direction=+1):
    """Reader of a converter whose 511|512 threshold moves by STEP_LSB a word."""
    generator = np.random.default_rng(seed)

    def threshold(word):
        return threshold_at_zero_word + direction * STEP_LSB * word

    def read(word):
        noise = generator.normal(0.0, noise_lsb, reads) if noise_lsb else np.zeros(reads)
        return [512 if value > threshold(word) else 511 for value in noise]

    return read, threshold


@pytest.mark.parametrize("residual", [+0.4, -0.4])
def test_noisy_tester_finds_the_nearest_word(residual):
    read, threshold = converter_reader(residual - STEP_LSB * 9, noise_lsb=0.15)
    result = trim.search(read)
    best = min(range(trim.WORD_LOW, trim.WORD_HIGH + 1), key=lambda word: abs(threshold(word)))
    assert result.word == best
    assert abs(threshold(result.word)) <= STEP_LSB / 2 + 1e-9


@pytest.mark.parametrize("offset_lsb", [-75.0, -17.0, +11.3, +74.5])
def test_search_reaches_both_ends_of_the_range(offset_lsb):
    read, threshold = converter_reader(offset_lsb, noise_lsb=0.15)
    result = trim.search(read)
    assert abs(threshold(result.word)) <= STEP_LSB / 2 + 0.05
    assert result.reads <= 11


def test_tie_at_511_5_is_kept():
    def read(word):
        return [511, 512] * 50 if word == 3 else ([512] * 100 if word < 3 else [511] * 100)

    result = trim.search(read)
    assert result.word == 3
    assert result.balance == 0.0


def test_reversed_trim_fails():
    read, _ = converter_reader(-3.0, noise_lsb=0.15, direction=-1)
    with pytest.raises(trim.TrimError, match="wrong way"):
        trim.search(read)


@pytest.mark.parametrize("words", [+130, -130])
def test_offset_beyond_the_range_fails(words):
    read, _ = converter_reader(STEP_LSB * words)
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        trim.search(read)


@pytest.mark.parametrize("codes", [[], None, ["511"] * 8, [float("nan")] * 8, [1024] * 8,
                                    [-1] * 8, [511.5] * 8, [True] * 8])
def test_empty_or_garbled_reads_fail(codes):
    with pytest.raises(trim.TrimError):
        trim.search(lambda word: codes)


def test_numpy_codes_are_read():
    assert trim.balance(np.array([511, 512, 512, 513]), minimum=1) == 0.5


def test_balance_sign_and_scale():
    assert trim.balance([511, 511, 511, 512], minimum=1) == -0.5
    assert trim.balance([512, 512, 512, 511], minimum=1) == 0.5


def test_short_read_fails():
    with pytest.raises(trim.TrimError, match=f"at least {trim.MINIMUM_READS}"):
        trim.search(lambda word: [511] * 8)


def test_reader_with_no_reads_fails():
    with pytest.raises(trim.TrimError, match="no codes"):
        trim.search(lambda word: [])


@pytest.mark.parametrize("minimum", [1, 8, trim.MINIMUM_READS - 1])
def test_minimum_below_what_noisy_reads_need_fails(minimum):
    read, _ = converter_reader(0.3, noise_lsb=0.15)
    with pytest.raises(trim.TrimError, match="cannot tell neighbouring words apart"):
        trim.search(read, minimum=minimum)


@pytest.mark.parametrize("minimum", [0, -4, 32.0, None])
def test_minimum_of_no_reads_fails(minimum):
    read, _ = converter_reader(0.3, noise_lsb=0.15)
    with pytest.raises(trim.TrimError, match="reads nothing"):
        trim.search(read, minimum=minimum)


@pytest.mark.parametrize("low, high", [(-128, 127), (-127, 128), (-200, 0), (5, 5), (10, -10),
                                       (-127.0, 127), (-127, True)])
def test_bounds_outside_the_pins_fail(low, high):
    read, _ = converter_reader(0.3, noise_lsb=0.15)
    with pytest.raises(trim.TrimError, match="bound"):
        trim.search(read, low=low, high=high)


def test_narrower_bounds_are_searched():
    read, threshold = converter_reader(-20 * STEP_LSB + 0.1, noise_lsb=0.15)
    result = trim.search(read, low=0, high=40)
    assert result.word == 20


@pytest.mark.parametrize("word, pins", [(0, (0, 0, 0, 0, 0, 0, 0, 0)),
                                        (5, (0, 0, 0, 0, 0, 1, 0, 1)),
                                        (-5, (1, 0, 0, 0, 0, 1, 0, 1)),
                                        (127, (0, 1, 1, 1, 1, 1, 1, 1)),
                                        (-64, (1, 1, 0, 0, 0, 0, 0, 0)),
                                        (63, (0, 0, 1, 1, 1, 1, 1, 1))])
def test_word_pins(word, pins):
    assert trim.word_pins(word) == pins


@pytest.mark.parametrize("word", [128, -128, 1.0, True])
def test_word_outside_the_range_fails(word):
    with pytest.raises(trim.TrimError):
        trim.word_pins(word)


# tester command

def codes_file(path, read, words=range(trim.WORD_LOW, trim.WORD_HIGH + 1)):
    path.write_text("".join(f"{word} {' '.join(str(code) for code in read(word))}\n" for word in words))
    return path


def test_command_finds_the_word_in_a_file_of_codes(tmp_path, capsys):
    read, threshold = converter_reader(0.2 - STEP_LSB * 30, noise_lsb=0.15, reads=64)
    trim.main(["--codes", str(codes_file(tmp_path / "codes.txt", read))])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["word"]) == 30
    assert -1.0 <= float(printed["balance"]) <= 1.0
    assert 2 <= int(printed["words_read"]) <= 11


def test_file_without_a_needed_word_names_it(tmp_path):
    read, _ = converter_reader(0.2, reads=40)
    path = codes_file(tmp_path / "codes.txt", read, words=[-127, 127])
    with pytest.raises(trim.TrimError, match="the search needs word 0; add a line '0 CODE"):
        trim.main(["--codes", str(path)])


@pytest.mark.parametrize("text, message", [("", "empty"), ("# header only\n", "empty"),
                                           ("3 511 512 x\n", "codes.txt:1: expected"),
                                           ("3 511\n3 512\n", "word 3 is given twice"),
                                           ("3 511.5 512\n", "codes.txt:1: expected")])
def test_garbled_file_of_codes_fails(tmp_path, text, message):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(trim.TrimError, match=message):
        trim.main(["--codes", str(path)])


def test_command_is_run_once_a_word(tmp_path):
    # the threshold crosses zero between words 7 and 8
    script = tmp_path / "reader.py"
    log = tmp_path / "words.txt"
    script.write_text(
        "import sys\n"
        "word = int(sys.argv[1])\n"
        f"open({str(log)!r}, 'a').write(f'{{word}}\\n')\n"
        "print(' '.join(['512' if word < 8 else '511'] * 40))\n")
    result = subprocess.run([sys.executable, "-m", "sar10.trim", "--command", f"{sys.executable} {script}"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == ["word = 7", "balance = 1.0000"]
    words = log.read_text().split()
    assert len(words) == len(set(words)) == int(result.stdout.splitlines()[2].split(" = ")[1])


@pytest.mark.parametrize("body", ["sys.exit('no converter')", "print('511 garbage')", "print('')"])
def test_failing_command_stops_with_one_line(tmp_path, body):
    script = tmp_path / "reader.py"
    script.write_text(f"import sys\n{body}\n")
    result = subprocess.run([sys.executable, "-m", "sar10.trim", "--command", f"{sys.executable} {script}"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stderr.startswith("trim: ")


def test_command_without_arguments_prints_usage_and_fails():
    result = subprocess.run([sys.executable, "-m", "sar10.trim"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "usage: python3 -m sar10.trim" in result.stderr
    assert "Traceback" not in result.stderr
