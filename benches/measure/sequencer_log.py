# ============================================================================
# sequencer_log.py   counts from the sequencer testbench logs
# ============================================================================
import re

FIGURE = re.compile(r"^(\w+)\s*=(.*)$")
COUNT  = re.compile(r"\d+")
MISS   = "MISS"


class LogError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}") from None


def figure(text, name):
    """The count printed once as 'name = N'. Other names are passed over."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) != name:
            continue
        value = match.group(2).strip()
        if not COUNT.fullmatch(value):
            raise LogError(f"unreadable {name} line: {line.strip()!r}")
        values.append(int(value))
    if not values:
        raise LogError(f"no {name} line")
    if len(values) > 1:
        raise LogError(f"{name} printed {len(values)} times")
    return values[0]


def misses(text):
    return [line.strip() for line in text.splitlines() if line.startswith(MISS)]


def checked_count(text, name):
    """The count, which must equal the number of MISS lines beside it."""
    count = figure(text, name)
    listed = len(misses(text))
    if listed != count:
        raise LogError(f"{name} = {count}, but {listed} MISS lines")
    return count
