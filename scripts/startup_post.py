#!/usr/bin/env python3
"""Code error of the first conversion after power-up.

The gain comes from the conversions that follow it in the same run, never from the
first conversion itself, so a wrong first code cannot be absorbed by the fit."""

import sys

import adcmeasure as m
import converter_run as run


def main():
    folder = run.run_folder()
    vdd = run.environment("SIGNOFF_VDD")
    vref = run.environment("SIGNOFF_VREF")
    result = run.analyse(folder / "startup.txt", vdd, nc=4, nd=12, conversions=5)
    codes, vin = result["codes"], result["vin"]

    lsb = vref * m.LSB_PER_VREF
    gain = m.fit_gain(codes[1:], vin[1:], lsb)
    errors, _ = m.code_errors(codes[:1], vin[:1], lsb, gain=gain)
    print(f"first conversion: vin {vin[0] * 1e3:.3f} mV code {codes[0]} gain {gain:.5f}")
    print(f"first_margin_ns = {result['margins'][0] * 1e9:.3f}")
    print(f"code_error_lsb = {abs(m.worst(errors)):.0f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as error:
        sys.exit(f"startup: {error}")
