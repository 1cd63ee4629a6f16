import math


def write_waves(path, columns):
    """A wrdata file with vector names, one column per entry of columns."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def grid(stop, step, start=0.0):
    count = int(round((stop - start) / step))
    return [start + index * step for index in range(count + 1)]


def decades(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]
