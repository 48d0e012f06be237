import math
import re
from pathlib import Path

import numpy as np

NUMBER_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")


def finite_number(word, what, error):
    """The finite number that a word of a report gives; error is the exception class of the caller."""
    try:
        value = float(word)
    except ValueError:
        raise error("%s is '%s', not a number" % (what, word)) from None
    if not math.isfinite(value):
        raise error("%s is %s, not a finite number" % (what, word))
    return value


def read_columns(path, required, error, exact=False, minimum_rows=2, label="waveform"):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    required names the columns that must be there (with exact, the only ones, in order); error is
    the exception class of the caller.
    """
    path = Path(path)
    if not path.is_file():
        raise error("%s file %s not found" % (label, path))
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise error("%s is empty" % path)

    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise error("%s names a column twice: %s" % (path, lines[0].strip()))
    missing = [name for name in required if name.lower() not in names]
    if missing:
        raise error("%s has no column %s, so the table is missing %s" % (path, missing[0], ", ".join(missing)))
    if exact and names != [name.lower() for name in required]:
        raise error("%s does not hold exactly the columns %s" % (path, " ".join(required)))

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise error("%s line %d holds %d values for %d columns" % (path, number, len(words), len(names)))
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise error("%s line %d is not all numbers: %r" % (path, number, line.strip())) from None
    if len(rows) < minimum_rows:
        raise error("%s holds %d rows, fewer than %d" % (path, len(rows), minimum_rows))
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error("%s holds a value that is not finite" % path)
    return {name: data[:, index] for index, name in enumerate(names)}


def read_values(path, required, error, label="figure"):
    """Figures of a file of `name = number` lines, each given once and finite."""
    path = Path(path)
    if not path.is_file():
        raise error("%s file %s not found" % (label, path))
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = NUMBER_LINE.match(line.strip())
        try:
            if match is None:
                raise ValueError
            name, value = match.group(1), float(match.group(2))
        except ValueError:
            raise error("%s line %d is not `name = number`: %r" % (path, number, line.strip())) from None
        if not math.isfinite(value):
            raise error("%s line %d: %s is not finite" % (path, number, name))
        if name in values:
            raise error("%s gives %s twice" % (path, name))
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise error("%s gives no %s" % (path, ", ".join(missing)))
    return values
