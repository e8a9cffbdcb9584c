"""SSB noise figure ESTIMATE of a switching mixer from two .noise points (ngspice has no periodic
noise analysis).

With the quad held at DC, .noise gives the output noise density at the IF pins, N_sw at the fully
switched point and N_bal at the balanced one, and .ac the gain H_sw from the differential RF EMF to
the output, all at the RF frequency. Over an LO cycle the quad spends a share d of the time near
balance (d = 0.2 taken, above the ~0.1 of a 0 dBm LO), so the output noise is taken as
(1 - d) N_sw + d N_bal. Switching passes the signal with (2/pi) of H_sw, so

    F = (pi^2 / 4) ((1 - d) N_sw + d N_bal) / (H_sw^2 4 k T R_s)

with R_s = 50 ohm differential. For a noiseless circuit this gives 3.9 dB where the ideal SSB mixer
has 3 dB, so it errs high: it is an estimate, and is labelled so."""

import math

K = 1.380649e-23


class NoiseError(ValueError):
    """A value is missing, not positive, or the resistor noise check fails."""


def nf_ssb_est_db(onoise_sw, onoise_bal, gain_sw, temp_c, rs=50.0, d=0.2):
    for name, value in (("onoise_sw", onoise_sw), ("onoise_bal", onoise_bal), ("gain_sw", gain_sw)):
        if not (isinstance(value, float) or isinstance(value, int)) or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} = {value!r}: it must be a positive number")
    source = 4 * K * (temp_c + 273.15) * rs
    output = (1 - d) * onoise_sw ** 2 + d * onoise_bal ** 2
    return 10 * math.log10(math.pi ** 2 / 4 * output / (gain_sw ** 2 * source))


def resistor_noise_ratio(onoise, ohms, temp_c):
    """Noise power of a lone resistor over 4kTR: 1 where the model makes its thermal noise."""
    if not ohms > 0 or not onoise >= 0:
        raise NoiseError(f"resistor {ohms!r} ohm with noise {onoise!r} V/rtHz cannot be checked")
    return onoise ** 2 / (4 * K * (temp_c + 273.15) * ohms)
