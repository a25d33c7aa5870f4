import numpy as np


def write_raw(path, plotname, names, columns, ascii=False, append=False):
    columns = [np.atleast_1d(np.asarray(column)) for column in columns]
    complex_data = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])
    kinds = {"time": "time", "frequency": "frequency"}
    header = [
        "Title: test waveform",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kinds.get(name, 'voltage')}" for index, name in enumerate(names)]
    table = np.column_stack(columns).astype(complex if complex_data else float)

    if ascii:
        header.append("Values:")
        body = []
        for row in range(points):
            for index, value in enumerate(table[row]):
                text = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
                body.append(f" {row}\t{text}" if index == 0 else f"\t{text}")
        content = ("\n".join(header + body) + "\n\n").encode()
    else:
        header.append("Binary:")
        if complex_data:
            values = np.column_stack([table.real.ravel(), table.imag.ravel()]).ravel()
        else:
            values = table.ravel()
        content = ("\n".join(header) + "\n").encode() + values.astype("<f8").tobytes()

    with open(path, "ab" if append else "wb") as handle:
        handle.write(content)
