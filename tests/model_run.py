import numpy as np

LSB_V = 0.075
STEP_V = 0.01 * LSB_V
RAMP_POINTS = 902  # -4.5 LSB to +4.5 LSB with a quarter-step phase


def thresholds(shifts_lsb=(0,) * 7, gain=1.0, offset_lsb=0.0):
    # Ideal transitions at (k - 4) LSB, k = 1..7, then moved
    ideal = np.arange(1, 8) - 4.0
    return LSB_V * (gain * ideal + offset_lsb + np.asarray(shifts_lsb, dtype=float))


def quantise(values, levels):
    return np.sum(np.asarray(values)[:, None] > np.asarray(levels)[None, :], axis=1)


def ramp(levels, points=RAMP_POINTS, start_v=-4.5 * LSB_V, step_v=STEP_V):
    # A quarter-step phase keeps every point off a transition that sits on the 0.01 LSB grid
    inputs = start_v + step_v * (np.arange(points) + 0.25)
    return inputs, quantise(inputs, levels)


def sine_codes(points, cycles, amplitude_v=4 * LSB_V, phase=0.3, levels=None):
    n = np.arange(points)
    values = amplitude_v * np.sin(2 * np.pi * cycles * n / points + phase)
    return quantise(values, thresholds() if levels is None else levels)


def write_ramp(path, inputs, codes):
    path.write_text("".join(f"{value:.9f} {code}\n" for value, code in zip(inputs, codes)))
    return path


def write_codes(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


# Transition shifts of the synthetic run, in LSB, on the ramp's grid so that every answer is exact
RAW_SHIFTS = (0.0, 0.1, 0.2, 0.3, 0.2, 0.1, 0.0)  # DNL 0.1 worst, INL 0.3 worst
CALIBRATED_SHIFTS = (0.0, 0.02, -0.03, 0.05, 0.0, -0.04, 0.0)  # DNL 0.08 worst, INL 0.05 worst
NYQUIST_1G25_AMPLITUDE = 0.9  # of full scale, so that the two Nyquist records differ
SINE_117_LEVELS = thresholds((0.0, 0.0, 0.25, 0.0, 0.0, 0.0, 0.0))


def write_model_run(folder, cal_cycles=1484, trims=(3, -2, 0, 15, -16, 1, -1)):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "calibration.txt").write_text(f"cal_cycles {cal_cycles}\ntrims {' '.join(str(t) for t in trims)}\n")
    write_codes(folder / "nyquist.txt", sine_codes(256, 127))
    write_codes(folder / "nyquist_1g25.txt", sine_codes(256, 127, NYQUIST_1G25_AMPLITUDE * 4 * LSB_V, phase=0.7))
    write_ramp(folder / "ramp_calibrated.txt", *ramp(thresholds(CALIBRATED_SHIFTS)))
    write_ramp(folder / "ramp_raw.txt", *ramp(thresholds(RAW_SHIFTS)))
    write_codes(folder / "sine_117.txt", sine_codes(128, 15, levels=SINE_117_LEVELS))
    return folder
