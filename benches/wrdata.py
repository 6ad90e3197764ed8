"""ngspice wrdata files: each vector gives a scale column (time or frequency) and its value, one
column for a real vector and two (real, imaginary) for a complex one.

read(path, vectors) returns one row a line, the scale first and then the values of each vector, after
checking the column count, the numbers and that every vector has the same scale; a file that fails
raises the caller's error class.
"""

import pathlib


class WrdataError(Exception):
    pass


def read(path, vectors, values_per_vector=1, least_rows=1, error=WrdataError):
    width = 1 + values_per_vector
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != vectors * width:
            raise error(f"{path}:{number}: expected {vectors * width} columns, got {len(words)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError as problem:
            raise error(f"{path}:{number}: {problem}") from None
        scales = numbers[::width]
        if any(scale != scales[0] for scale in scales):
            raise error(f"{path}:{number}: the vectors disagree in their scale")
        row = [scales[0]]
        for vector in range(vectors):
            row += numbers[vector * width + 1:(vector + 1) * width]
        rows.append(row)
    if len(rows) < least_rows:
        raise error(f"{path}: {'empty' if not rows else 'too few rows'}")
    return rows


def rising(rows, column, level):
    """Times at which the value in COLUMN of the rows rises through LEVEL, interpolated."""
    times = []
    for before, after in zip(rows, rows[1:]):
        if before[column] < level <= after[column]:
            share = (level - before[column]) / (after[column] - before[column])
            times.append(before[0] + share * (after[0] - before[0]))
    return times
