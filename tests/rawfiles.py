# =============================================================================
# rawfiles.py             Writes ngspice binary raw files for tests
# =============================================================================

import numpy as np


def write(path, plotname, vectors, complex_values=False):
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    points = len(columns[0])
    header = ["Title: * test record", "Date: test", f"Plotname: {plotname}",
              "Flags: complex" if complex_values else "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    dtype = np.complex128 if complex_values else np.float64
    data = np.column_stack([column.astype(dtype) for column in columns])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
