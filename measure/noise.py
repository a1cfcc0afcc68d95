"""Input-referred noise of the stage, an estimate from .noise and kT/C.

ngspice has no periodic noise analysis and its devices are silent in a transient, so
the noise of this clocked stage is built from four terms: the top-plate kT/C of the
virtual grounds, the detector's preamplifier integrated to 1/(2 t_d), the output
switch's kT/C on the SAR capacitors, and the ramp sources' current noise over the
detector delay, when nothing corrects it. The sources' density is taken as full shot
noise (2 q I), the weak-inversion bound for their long bottom devices.
"""

import math
import os

from measure.runlog import BenchError, main, need

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
GAIN = 4.0
SAR_F = 250e-15


def noise_terms(values, temp_c):
    kelvin = temp_c + 273.15
    kt = BOLTZMANN * kelvin
    cx = need(values, "cx_ff") * 1e-15
    unit = need(values, "unit_ff") * 1e-15
    td = need(values, "td_ns") * 1e-9
    preamp_in = need(values, "preamp_in_uv") * 1e-6
    currents = (need(values, "ramp_p_ua") * 1e-6, need(values, "ramp_n_ua") * 1e-6)
    densities = tuple(2 * ELECTRON * current for current in currents)
    if min(cx, unit, td, preamp_in) <= 0 or min(densities) < 0 or cx <= 5 * unit:
        raise BenchError("a capacitance, delay or density is out of its physical range")
    source_density = sum(densities)

    c1 = 4 * unit
    c2 = unit
    refer = cx / c1

    # C2 in series with the rest of the virtual ground, then the SAR capacitor
    output_own = c2 * (cx - c2) / cx
    sampled = SAR_F * output_own / (SAR_F + output_own)
    output_node = SAR_F + output_own

    terms = {
        "top_ktc_uv": math.sqrt(2 * kt * cx) / c1,
        "preamp_uv": preamp_in * refer,
        "switch_ktc_uv": math.sqrt(2 * kt / sampled) / GAIN,
        "sources_uv": math.sqrt(source_density * td / 2) / output_node / GAIN,
    }
    terms = {name: value * 1e6 for name, value in terms.items()}
    terms["noise_uv"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms["cx_ff"] = cx * 1e15
    terms["temp_c"] = temp_c
    return terms


def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {text!r}") from None


if __name__ == "__main__":
    print("noise_uv is an estimate from .noise and kT/C, not a noise transient")
    main(lambda values: noise_terms(values, temperature()))
