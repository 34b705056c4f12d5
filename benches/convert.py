"""Figures of the sixteen-input conversion, read from the bench's record."""

import os
import sys
from pathlib import Path

from chows import measure


def report(bench, codes, out=sys.stdout):
    if len(codes) != len(measure.DC_INPUTS):
        raise ValueError(f"{len(codes)} codes were read where {len(measure.DC_INPUTS)} were converted")
    for index, (volts, code) in enumerate(zip(measure.DC_INPUTS, codes)):
        print(f"code_{index:02d} = {code}", file=out)
        print(f"  input {volts:+.3f} V gives code {code}, ideal {measure.ideal_code(volts)}", file=out)
    print(f"inl_lsb = {measure.inl_lsb(measure.DC_INPUTS, codes):.3f}", file=out)
    print(f"gain_error_pct = {measure.gain_error_pct(measure.DC_INPUTS, codes):.3f}", file=out)
    print(f"channel_offset_mv = {measure.channel_offset_mv(measure.DC_INPUTS, codes):.3f}", file=out)


def settled(codes):
    """The sixteen codes after the warm-up conversion that the bench does not read."""
    if len(codes) != len(measure.DC_INPUTS) + 1:
        raise ValueError(f"{len(codes)} conversions were read where a warm-up and {len(measure.DC_INPUTS)} ran")
    return codes[1:]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = measure.read_codes(folder / "codes.txt", vdd / 2)
    report("convert", settled(codes))


if __name__ == "__main__":
    main()
