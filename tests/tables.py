# ============================================================================
# tables.py   wrdata-style tables for the measurement tests
# ============================================================================


def write_table(path, columns):
    """Writes columns as ngspice wrdata does with wr_vecnames and wr_singlescale."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
