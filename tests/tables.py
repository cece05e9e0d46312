import pathlib


def write_table(path, columns, digits=6):
    """A table in the layout of ngspice wrdata with wr_vecnames set."""
    names = list(columns)
    with open(pathlib.Path(path), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.{digits}e}" for value in row) + "\n")
