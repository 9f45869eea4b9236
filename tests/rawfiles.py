import numpy


def write_raw(path, time, vectors, title="test"):
    """A transient in ngspice's binary raw format, time first and the named vectors after it."""
    names = ["time", *vectors]
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {time.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    table = numpy.column_stack([time, *vectors.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
