"""Writes plots in the ngspice raw format, binary or ascii."""

import numpy as np


def write_raw(path, plots, binary=True, title="nepta test case"):
    """plots: (plotname, {name: values}) pairs, the first name of each being the scale."""
    with open(path, "wb") as stream:
        for plotname, columns in plots:
            names = list(columns)
            data = np.array([np.asarray(columns[name]) for name in names])
            is_complex = np.iscomplexobj(data)
            kinds = {"frequency": "frequency grid=3", "time": "time"}

            lines = [f"Title: {title}", f"Plotname: {plotname}",
                     f"Flags: {'complex' if is_complex else 'real'}", f"No. Variables: {len(names)}",
                     f"No. Points: {data.shape[1]}", "Variables:"]
            for index, name in enumerate(names):
                kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
                lines.append(f"\t{index}\t{name}\t{kind}")
            lines.append("Binary:" if binary else "Values:")
            stream.write(("\n".join(lines) + "\n").encode("ascii"))

            if binary:
                points = data.T
                if is_complex:
                    points = np.stack([points.real, points.imag], axis=-1)
                stream.write(np.ascontiguousarray(points, dtype="<f8").tobytes())
            else:
                for point, row in enumerate(data.T):
                    if is_complex:
                        texts = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
                    else:
                        texts = [f"{value:.15e}" for value in row]
                    stream.write((f" {point}\t" + "\n\t".join(texts) + "\n\n").encode("ascii"))
