import math
from pathlib import Path

import numpy as np

from telsil.measure import MeasureError


def _number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{path}:{line_number}: {token!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: {token!r} is not a finite number")
    return value


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def load(path, names, singlescale=None):
    """Read an ngspice wrdata file into (t, {name: array}).

    Without wr_singlescale every vector is written as an x y pair of
    columns, with it a single x column comes first. singlescale=None tells
    the two apart by the column count. A first line of names only, as
    written under wr_vecnames, is skipped.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}:1: file is empty")

    # vector name header
    first_number, first_tokens = lines[0]
    if all(not _is_number(token) for token in first_tokens):
        lines = lines[1:]
        if not lines:
            raise MeasureError(f"{path}:{first_number}: header without data")

    # column layout
    pair_columns = 2 * len(names)
    single_columns = len(names) + 1
    columns = len(lines[0][1])
    if singlescale is None:
        if columns == pair_columns:
            singlescale = False
        elif columns == single_columns:
            singlescale = True
        else:
            raise MeasureError(
                f"{path}:{lines[0][0]}: {columns} columns fit neither {pair_columns} (x y pairs) "
                f"nor {single_columns} (single scale) for {len(names)} vectors")
    expected = single_columns if singlescale else pair_columns

    rows = []
    for line_number, tokens in lines:
        if len(tokens) != expected:
            raise MeasureError(f"{path}:{line_number}: {len(tokens)} columns, expected {expected}")
        rows.append([_number(token, path, line_number) for token in tokens])
    data = np.array(rows)

    t = data[:, 0]
    if singlescale:
        vectors = {name: data[:, k + 1] for k, name in enumerate(names)}
    else:
        vectors = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    return t, vectors
