"""Production trim on the model"""

import numpy as np

CENTRE = 5.2e9
GAIN_TARGET_DB = 15.0
RESET_BIAS_CODE = 4
PEAK_LIMIT_HZ = 60e6


def nearest_tank_code(peaks):
    """Tank code whose peak lies nearest 5.2 GHz. peaks maps code to Hz;
    on a tie the lower code is kept, as the tester's loop does."""
    if len(peaks) != 8:
        raise ValueError("the tank search needs the peak of all eight codes")
    best = None
    for code in sorted(peaks):
        distance = abs(peaks[code] - CENTRE)
        if best is None or distance < best[1]:
            best = (code, distance)
    return best[0]


def least_bias_code(gains_db, target_db=GAIN_TARGET_DB):
    """First bias code from 000 up whose gain at 5.2 GHz meets the target,
    or 111 if none does."""
    if len(gains_db) != 8:
        raise ValueError("the bias search needs the gain of all eight codes")
    for code in sorted(gains_db):
        if gains_db[code] >= target_db:
            return code
    return 7


def search(tester, coil_scale=1.0, cap_scale=1.0):
    """The tester's search at 27 C and 1.5 V on the model of that condition."""
    peaks = {}
    for code in range(8):
        response = tester.response(code, RESET_BIAS_CODE, coil_scale, cap_scale, noise=False)
        peaks[code] = response.peak()[0]
    tank_code = nearest_tank_code(peaks)
    gains = {code: tester.gain_db_at_centre(tank_code, code, coil_scale, cap_scale)
             for code in range(8)}
    return tank_code, least_bias_code(gains), peaks


def out_of_range(tank_code, peaks):
    """A part that the bank cannot trim: the kept code is an end code and its
    peak at the tester lies more than 60 MHz from 5.2 GHz."""
    return tank_code in (0, 7) and abs(peaks[tank_code] - CENTRE) > PEAK_LIMIT_HZ


def residual_hz(tester, corner, coil_scale=1.0, cap_scale=1.0):
    """Peak error at the corner's supply and temperature with the codes that
    the tester kept."""
    tank_code, bias_code, _ = search(tester, coil_scale, cap_scale)
    response = corner.response(tank_code, bias_code, coil_scale, cap_scale, noise=False)
    return abs(response.peak()[0] - CENTRE), tank_code, bias_code


def spread_grid(tester, corner, mim_ratio, steps=np.linspace(-0.10, 0.10, 9)):
    """Residual over a grid of coil deviations (rows) and capacitor
    deviations (columns), each about its typical value. The corner's blocks
    already hold the kit's MIM density, mim_ratio times typical, so the tank
    capacitance is scaled by (1 + deviation) / mim_ratio."""
    if mim_ratio <= 0:
        raise ValueError("the MIM density ratio must be positive")
    residual = np.zeros((len(steps), len(steps)))
    for row, coil in enumerate(steps):
        for column, cap in enumerate(steps):
            residual[row, column] = residual_hz(tester, corner, 1 + coil, (1 + cap) / mim_ratio)[0]
    return steps, residual


def reach(tester, corner, direction, step=0.005, limit=0.30):
    """Largest deviation of the coils, in one direction (+1 high, which
    lowers the frequency, or -1 low), with the capacitors at the corner's own
    value, that the bank still trims within 60 MHz at every smaller
    deviation."""
    deviation = 0.0
    while deviation + step <= limit + 1e-12:
        trial = deviation + step
        if residual_hz(tester, corner, 1 + direction * trial)[0] > PEAK_LIMIT_HZ:
            break
        deviation = trial
    return deviation
