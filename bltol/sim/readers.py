import pathlib
import re

import numpy as np

from .runner import SimulationError


def read_table(path, names):
    """Columns written by wrdata with wr_singlescale: time, then one column a vector."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path.name}")
    try:
        data = np.array(path.read_text().split(), float)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable value ({error})") from error
    width = 1 + len(names)
    if data.size == 0 or data.size % width:
        raise SimulationError(f"{path}: {data.size} values do not fill rows of {width}")
    data = data.reshape(-1, width).T
    if not np.isfinite(data).all():
        raise SimulationError(f"{path}: ngspice gave a value that is not finite")
    return data[0], dict(zip(names, data[1:]))


def read_values(log, names):
    """Figures printed as 'name = value'; a missing one is an error, never a zero."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SimulationError(f"ngspice printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError as error:
            raise SimulationError(f"ngspice printed {name} = {match[1]}, which is no number") from error
        if not np.isfinite(found[name]):
            raise SimulationError(f"ngspice printed {name} = {match[1]}, which is not finite")
    return found
