"""Comparator offset trim for the tester: inputs shorted at VCM, word searched on the codes."""
import argparse
import math
import numbers
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 1024
UPPER_HALF = CODES // 2
MAGNITUDE_BITS = 7
WORD_HIGH = (1 << MAGNITUDE_BITS) - 1
WORD_LOW = -WORD_HIGH

# Reads a word at the least. The reads of the two words around the threshold differ
# only through the comparator's own noise, and a balance taken over 32 reads still
# has the right sign for a threshold half a noise sigma from zero in about 98% of
# cases, where 8 reads manage about 80%.
MINIMUM_READS = 32


class TrimError(Exception):
    pass


@dataclass
class TrimResult:
    word: int
    balance: float
    # Words read, each counted once however often the search looks at it; a word
    # read is one call of the reader, which returns at least `minimum` codes
    reads: int


def word_pins(word):
    """TRIM7..TRIM0 levels for a sign-magnitude word, the sign first."""
    if isinstance(word, bool) or not isinstance(word, int) or not WORD_LOW <= word <= WORD_HIGH:
        raise TrimError(f"trim word {word!r} outside {WORD_LOW} to {WORD_HIGH}")
    magnitude = abs(word)
    return (int(word < 0),) + tuple((magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS - 1, -1, -1))


def balance(codes, minimum=MINIMUM_READS):
    """Share of codes at or above 512 less the share at or below 511."""
    try:
        values = list(codes)
    except TypeError:
        raise TrimError("the reader returned no sequence of codes") from None
    if not values:
        raise TrimError("the reader returned no codes")
    if len(values) < minimum:
        raise TrimError(f"the reader returned {len(values)} codes, at least {minimum} needed")
    upper = lower = 0
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TrimError(f"code {value!r} is not a number")
        if math.isnan(value) or value != int(value) or not 0 <= value < CODES:
            raise TrimError(f"code {value!r} is not a code from 0 to {CODES - 1}")
        if value >= UPPER_HALF:
            upper += 1
        else:
            lower += 1
    return (upper - lower) / len(values)


def search(read, low=WORD_LOW, high=WORD_HIGH, minimum=MINIMUM_READS):
    """Bisect the word on the sign of the balance, which falls as the word grows."""
    if isinstance(minimum, bool) or not isinstance(minimum, int) or minimum < 1:
        raise TrimError(f"a minimum of {minimum!r} reads a word reads nothing")
    if minimum < MINIMUM_READS:
        raise TrimError(
            f"a minimum of {minimum} reads a word cannot tell neighbouring words apart "
            f"through the comparator noise, at least {MINIMUM_READS} are needed")
    for bound in (low, high):
        if isinstance(bound, bool) or not isinstance(bound, int) or not WORD_LOW <= bound <= WORD_HIGH:
            raise TrimError(f"search bound {bound!r} outside the pins' range {WORD_LOW} to {WORD_HIGH}")
    if low >= high:
        raise TrimError(f"search bounds {low} and {high} hold no range")
    cache = {}

    def measure(word):
        if word not in cache:
            cache[word] = balance(read(word), minimum)
        return cache[word]

    if measure(low) < 0 or measure(high) > 0:
        raise TrimError(
            f"balance {measure(low):+.3f} at word {low} and {measure(high):+.3f} at word {high}: "
            "the offset is outside the trim range or the trim acts the wrong way"
        )

    while high - low > 1:
        middle = (low + high) // 2
        value = measure(middle)
        if value == 0:
            return TrimResult(middle, 0.0, len(cache))
        if value > 0:
            low = middle
        else:
            high = middle

    # better neighbour, the lower word on a tie
    word = low if abs(measure(low)) <= abs(measure(high)) else high
    return TrimResult(word, measure(word), len(cache))


def codes_from_file(path):
    """Reader over a text file of lines 'WORD CODE CODE ...', one line a word."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: missing")
    table = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        try:
            word, codes = int(fields[0]), [int(field) for field in fields[1:]]
        except ValueError:
            raise TrimError(f"{path}:{number}: expected 'WORD CODE CODE ...', got {line.strip()!r}") from None
        if word in table:
            raise TrimError(f"{path}:{number}: word {word} is given twice")
        table[word] = codes
    if not table:
        raise TrimError(f"{path}: empty, no line 'WORD CODE CODE ...'")

    def read(word):
        if word not in table:
            raise TrimError(f"{path}: the search needs word {word}; "
                            f"add a line '{word} CODE CODE ...' with at least {MINIMUM_READS} codes")
        return table[word]

    return read


def codes_from_command(command):
    """Reader that runs `command WORD` once a word and takes the codes it prints."""
    arguments = shlex.split(command)
    if not arguments:
        raise TrimError("no command given")

    def read(word):
        try:
            result = subprocess.run(arguments + [str(word)], capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL)
        except OSError as error:
            raise TrimError(f"{command}: {error}") from None
        if result.returncode != 0:
            said = result.stderr.strip().splitlines()
            raise TrimError(f"'{command} {word}' exited {result.returncode}"
                            + (f": {said[-1]}" if said else ""))
        try:
            return [int(field) for field in result.stdout.split()]
        except ValueError:
            raise TrimError(f"'{command} {word}' printed something other than whole codes") from None

    return read


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sar10.trim",
        description="Search the comparator trim word on converter codes read with the inputs shorted at VCM.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--codes", metavar="FILE",
                        help="codes of each word, one line 'WORD CODE CODE ...' a word")
    source.add_argument("--command", metavar="CMD",
                        help="run 'CMD WORD' once a word; it prints that word's codes")
    arguments = parser.parse_args(argv)
    read = codes_from_file(arguments.codes) if arguments.codes else codes_from_command(arguments.command)
    result = search(read)
    print(f"word = {result.word}")
    print(f"balance = {result.balance:.4f}")
    print(f"words_read = {result.reads}")


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        sys.exit(f"trim: {error}")
