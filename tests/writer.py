import numpy as np

KINDS = {"t": "time", "f": "frequency", "v": "voltage", "i": "current"}


def write_raw(path, plotname, vectors, append=False):
    names = list(vectors)
    table = np.array([np.asarray(vectors[name]) for name in names]).T
    is_complex = np.iscomplexobj(table)
    lines = ["Title: synthetic", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{KINDS[name[0]]}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    if is_complex:
        table = np.stack([table.real, table.imag], axis=-1)
    with open(path, "ab" if append else "wb") as file:
        file.write(("\n".join(lines) + "\n").encode())
        file.write(table.astype("<f8").tobytes())
