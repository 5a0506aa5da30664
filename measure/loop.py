import numpy as np

from measure.table import MeasureError, emit, need_increasing, need_points, read_table, run, run_folder


def loop_figures(f, t_complex):
    """Unity-gain frequency in Hz, phase margin in degrees and DC gain in dB of a loop gain T."""
    f = np.asarray(f, dtype=float)
    gain = np.asarray(t_complex, dtype=complex)
    need_points(f, 2, "loop gain")
    need_increasing(f, "loop frequency axis")
    if f[0] <= 0:
        raise MeasureError("loop gain: frequencies must be positive")

    # A loop gain that is not positive at the lowest frequency means a sign error in the
    # bench or a positive-feedback loop. Stop here, because its margin would read above 180.
    if gain[0].real <= 0:
        raise MeasureError(f"loop gain: T is not positive at {f[0]:g} Hz")

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain: T is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain: |T| = {magnitude[0]:.4g} at {f[0]:g} Hz, starts below 1")
    below = np.flatnonzero(magnitude <= 1)
    if len(below) == 0:
        raise MeasureError(f"loop gain: |T| never falls to 1 up to {f[-1]:g} Hz")
    after = below[0]
    before = after - 1

    # Crossing in log frequency and log magnitude
    log_f = np.log(f)
    log_magnitude = np.log(magnitude)
    fraction = log_magnitude[before] / (log_magnitude[before] - log_magnitude[after])
    ugf = np.exp(log_f[before] + fraction * (log_f[after] - log_f[before]))

    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossing_phase = phase[before] + fraction * (phase[after] - phase[before])

    return float(ugf), float(180 + crossing_phase), float(20 * np.log10(magnitude[0]))


def phase_margin(f, t_complex):
    return loop_figures(f, t_complex)[1]


def read_loop(path):
    table = read_table(path, min_rows=2)
    return table.column("frequency"), table.column("tre") + 1j * table.column("tim")


def main():
    folder = run_folder()
    figures = {}
    for suffix, name in (("", "loop.txt"), ("_plain", "loop_plain.txt")):
        frequency, gain = read_loop(folder / name)
        try:
            figures[suffix] = loop_figures(frequency, gain)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None

    for suffix, (ugf, margin, dc_gain) in figures.items():
        emit(f"pm{suffix}_deg", margin)
        emit(f"ugf{suffix}_mhz", ugf * 1e-6)
        emit(f"a0{suffix}_db", dc_gain)


if __name__ == "__main__":
    raise SystemExit(run(main))
