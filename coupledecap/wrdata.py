import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?\d\.(\d+)e[-+]\d+$", re.IGNORECASE)


class Vectors(dict):
    """Vectors keyed by their lower-case ngspice names.

    A lookup also matches a name given in other case or without its spaces,
    so v(vdd)-v(out) finds the vector written as "v(vdd) - v(out)".
    """

    def _stored(self, key):
        if isinstance(key, str):
            wanted = _squeeze(key)
            for name in self:
                if _squeeze(name) == wanted:
                    return name
        raise KeyError(key)

    def __missing__(self, key):
        return dict.__getitem__(self, self._stored(key))

    def __contains__(self, key):
        try:
            self[key]
        except KeyError:
            return False
        return True

    def get(self, key, default=None):
        return self[key] if key in self else default


def read_wrdata(path) -> dict[str, np.ndarray]:
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    The first column is the scale (time or frequency), returned as real and
    required to increase strictly. A complex vector is written as two
    neighbouring columns under the same name (real part, then imaginary part)
    and is returned as one complex array. Every fault in the file raises a
    ValueError that names the file and the line.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header_number, header = lines[0]
    if _is_float(header.split()[0]):
        raise ValueError(f"{path}:{header_number}: no header of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise ValueError(f"{path}:{header_number}: header without data rows")

    # DATA ROWS
    rows = []
    first_number, first_row = lines[1]
    columns = len(first_row.split())
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields where line {first_number} has {columns}"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_float(field))
            raise ValueError(f"{path}:{number}: field {bad!r} is not a number") from None
    table = np.array(rows)

    # VECTOR NAMES
    match = NUMBER.match(first_row.split()[0])
    width = len(match.group(1)) + 7 if match else None
    names = _split_header(header, columns, width)
    if names is None:
        raise ValueError(
            f"{path}:{header_number}: header names do not match the {columns} data columns"
        )

    # SCALE
    scale = table[:, 0]
    steps = np.diff(scale)
    if not np.all(steps > 0):
        bad = int(np.argmin(steps > 0)) + 1
        raise ValueError(
            f"{path}:{lines[bad + 1][0]}: scale {names[0]!r} does not increase strictly"
        )

    # VECTORS
    vectors = Vectors()
    vectors[names[0].lower()] = scale
    column = 1
    while column < columns:
        name = names[column].lower()
        if column + 1 < columns and names[column + 1] == names[column]:
            values = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            values = table[:, column]
            column += 1
        if name in vectors:
            hint = " (set wr_singlescale)" if _squeeze(name) == _squeeze(names[0]) else ""
            raise ValueError(f"{path}:{header_number}: vector {name!r} appears twice{hint}")
        vectors[name] = values
    return vectors


def _squeeze(name):
    return "".join(name.split()).lower()


def _is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _split_header(header, count, width):
    words = [(match.start(), match.end()) for match in re.finditer(r"\S+", header)]
    if len(words) == count:
        return [header[start:end] for start, end in words]
    if len(words) < count or width is None:
        return None

    # A name may hold spaces (an expression), so the words are grouped by the
    # layout ngspice prints: each name is left-justified in a field of width
    # characters after one space, and a longer name is followed by one space.
    # Long names can still be grouped in several ways, and then the grouping
    # with the most complex pairs (a name written twice in a row) is taken.
    candidates = [names for names in _groupings(header, words, 0, width) if len(names) == count]
    if not candidates:
        return None
    pairs = [sum(a == b for a, b in zip(names, names[1:])) for names in candidates]
    best = max(pairs)
    if pairs.count(best) > 1:
        return None
    return candidates[pairs.index(best)]


def _groupings(header, words, first, width):
    if first == len(words):
        yield []
        return
    begin = words[first][0]
    for last in range(first, len(words)):
        if last > first and words[last][0] != words[last - 1][1] + 1:
            break
        end = words[last][1]
        if last + 1 < len(words):
            next_begin = begin + width + 1 if end - begin < width else end + 1
            if words[last + 1][0] != next_begin:
                continue
        for rest in _groupings(header, words, last + 1, width):
            yield [header[begin:end]] + rest
