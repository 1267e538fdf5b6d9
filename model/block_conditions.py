#!/usr/bin/env python3
"""Front end and trim DAC of one mismatch sample at the trim condition and the four corners of the range.

The record of 200 model dies takes each die's gain error, DAC LSB and offset drift from these runs. The
same deck runs at each condition from a copy of signoff's header with its temperature and supply changed,
so every condition sees the same mismatch draw.
"""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import parameters  # noqa: E402
from decks import fail, signoff_run, simulate  # noqa: E402

# (temperature, supply), the trim condition first
CONDITIONS = ((27, 1.8), (0, 1.62), (0, 1.98), (70, 1.62), (70, 1.98))


def condition_header(text, temperature, supply):
    """signoff's header with another temperature and supply; each line must be there exactly once."""
    for pattern in (r"^\.temp[ \t]+\S+[ \t]*$", r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$"):
        if len(re.findall(pattern, text, re.MULTILINE)) != 1:
            fail(f"header: expected one line matching {pattern}")
    text = re.sub(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temperature}", text, flags=re.MULTILINE)
    return re.sub(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={supply}", text, flags=re.MULTILINE)


def main():
    work, header, netlist = signoff_run()

    for temperature, supply in CONDITIONS:
        label = f"t{temperature}_v{int(round(supply * 100))}"
        header_copy = work / f"header_{label}.spice"
        header_copy.write_text(condition_header(header.read_text(), temperature, supply))
        front = simulate(f"front_end_{label}", "model/blocks/front_end.sp", header_copy, netlist, work)
        dac = simulate(f"trim_dac_{label}", "model/blocks/trim_dac.sp", header_copy, netlist, work)
        try:
            values = parameters.front_end(front)
            values.update(parameters.trim_dac(dac))
        except parameters.ParameterError as error:
            fail(f"{label}: {error}")
        for scale in ("low", "high"):
            print(f"{label}_gain_error_{scale}_ppm = {values[f'gain_error_{scale}'] * 1e6:.3f}")
            print(f"{label}_offset_{scale}_na = {values[f'offset_{scale}'] * 1e9:.4f}")
            print(f"{label}_lsb_{scale}_na = {values[f'lsb_{scale}'] * 1e9:.5f}")
            print(f"{label}_trim_zero_{scale}_na = {values[f'trim_zero_{scale}'] * 1e9:.5f}")


if __name__ == "__main__":
    main()
