from pathlib import Path

import numpy as np
import skrf

from .files import MeasurementError, about, parse_fields, read_lines

FIELDS_2PORT = 9
OTHER_PARAMETERS = {"y", "z", "h", "g"}


def check_s2p_lines(lines):
    options = []
    frequencies = []
    for number, line in enumerate(lines, 1):
        content = line.split("!", 1)[0].strip()
        if not content or content.startswith("["):
            continue
        if content.startswith("#"):
            if frequencies:
                raise MeasurementError(f"line {number}: option line after the data")
            options.append(content)
            continue

        values = parse_fields(number, content.split(), FIELDS_2PORT,
                              f"where a 2-port line has {FIELDS_2PORT}")
        if frequencies and values[0] <= frequencies[-1]:
            raise MeasurementError(f"line {number}: frequency does not increase")
        frequencies.append(values[0])

    if not options:
        raise MeasurementError("no option line such as '# Hz S RI R 50'")
    if len(options) > 1:
        raise MeasurementError("more than one option line")
    kinds = OTHER_PARAMETERS.intersection(options[0][1:].lower().split())
    if kinds:
        raise MeasurementError(f"holds {kinds.pop().upper()} parameters, not S parameters")
    if not frequencies:
        raise MeasurementError("no data lines")


def read_s2p(path):
    path = Path(path)
    with about(path):
        if path.suffix.lower() != ".s2p":
            raise MeasurementError("name does not end in .s2p, which is where the port count is read from")
        check_s2p_lines(read_lines(path))
        try:
            network = skrf.Network(str(path))
        except Exception as error:
            raise MeasurementError(f"scikit-rf cannot read it ({error})") from None
        if network.nports != 2:
            raise MeasurementError(f"{network.nports} ports where 2 were expected")
        if not np.all(np.isfinite(network.s)):
            raise MeasurementError("S-parameters that are not finite")
    return network
