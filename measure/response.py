import numpy as np

from ._arrays import first_crossing, sweep


def dc_gain(frequency, response):
    """|H| at the lowest frequency of the sweep."""
    frequency, response = sweep(frequency, response)
    return float(abs(response[0]))


def cutoff_frequency(frequency, response):
    """The -3 dB frequency: first fall of |H| through |H(f_low)|/sqrt(2), interpolated in log f and dB."""
    frequency, response = sweep(frequency, response)
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise ValueError("response is zero at some frequency")
    level = 20 * np.log10(magnitude[0] / np.sqrt(2))
    crossing = first_crossing(np.log10(frequency), 20 * np.log10(magnitude), level, True, "-3 dB crossing")
    return float(10 ** crossing)


def unwrapped_phase(response):
    """Phase in degrees, unwrapped from the first point, which lies in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(response)))


def phase_point(frequency, response, degrees=-90.0):
    """(frequency, |H|/|H(f_low)|) where the phase first falls through degrees.

    An inverting response (negative real part at f_low) is taken with its sign
    flipped. For a second-order low-pass the gain returned at -90 degrees is Q.
    """
    frequency, response = sweep(frequency, response)
    if response[0].real < 0:
        response = -response
    log_frequency = np.log10(frequency)
    crossing = first_crossing(log_frequency, unwrapped_phase(response), degrees, True,
                              f"{degrees:g} degree crossing")
    magnitude = np.interp(crossing, log_frequency, np.abs(response))
    return float(10 ** crossing), float(magnitude / abs(response[0]))


def quality_factor(frequency, response):
    """Q of a second-order low-pass: the gain at the -90 degree point over the DC gain."""
    return phase_point(frequency, response, -90.0)[1]
