import numpy as np
import pytest


def wrdata_text(names, columns, digits=8):
    # Same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    width = digits + 7
    lines = ["".join(f" {name:<{width}}" for name in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .{digits}e} " for value in row))
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_table(tmp_path):
    def write(name, names, columns, digits=8):
        path = tmp_path / name
        path.write_text(wrdata_text(names, columns, digits))
        return path

    return write


@pytest.fixture
def write_par(tmp_path):
    def write(name, values):
        path = tmp_path / name
        path.write_text("".join(f"{key} = {value:.9e}\n" for key, value in values.items()))
        return path

    return write
