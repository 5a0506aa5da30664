import numpy as np

from measure.table import MeasureError, emit, need_increasing, need_points, read_table, run, run_folder


def sampling_weight(f, spacing):
    """4 sin^2(pi f T) of a difference of two samples T apart, averaged where the grid is coarse.

    Above about 1/T the weight swings faster than log-spaced points can follow. Where the local
    point spacing exceeds a quarter period (1/(4T)) its mean value 2 is used to avoid aliasing.
    """
    f = np.asarray(f, dtype=float)
    need_points(f, 2, "sampling weight")
    gaps = np.diff(f)
    local = np.maximum(np.concatenate(([gaps[0]], gaps)), np.concatenate((gaps, [gaps[-1]])))
    weight = 4 * np.sin(np.pi * f * spacing) ** 2
    return np.where(local > 1 / (4 * spacing), 2.0, weight)


def sampled_noise(f, psd, gain, spacing):
    """RMS of the difference of two samples taken spacing apart, referred back through gain."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    need_points(f, 2, "noise integral")
    need_increasing(f, "noise frequency axis")
    if len(psd) != len(f):
        raise MeasureError(f"noise integral: {len(f)} frequencies against {len(psd)} densities")
    if np.any(psd < 0):
        raise MeasureError("noise integral: negative power density")
    if not spacing > 0:
        raise MeasureError(f"noise integral: sample spacing {spacing:g} s is not positive")
    if gain == 0:
        raise MeasureError("noise integral: gain is zero")

    integrand = psd * sampling_weight(f, spacing)
    power = np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(f))
    return float(np.sqrt(power) / abs(gain))


def cds_noise(f, psd, gain, dt):
    return sampled_noise(f, psd, gain, dt)


def held_noise(f, psd, gain, tw, share):
    if share < 0:
        raise MeasureError(f"held noise: share factor {share:g} is negative")
    return share * sampled_noise(f, psd, gain, tw)


def total_noise(cds, held):
    return float(np.hypot(cds, held))


def main():
    folder = run_folder()
    track = read_table(folder / "noise_track.txt", min_rows=2)
    window = read_table(folder / "noise_window.txt", min_rows=2)
    params = read_table(folder / "noise_params.txt")
    if len(params) != 1:
        raise MeasureError(f"noise_params.txt: {len(params)} rows, exactly one expected")
    gain = params.column("gain")[0]

    cds = cds_noise(track.column("frequency"), track.column("psd"), gain, params.column("dt")[0])
    held = held_noise(window.column("frequency"), window.column("psd"), gain,
                      params.column("tw")[0], params.column("share")[0])

    emit("noise_uv", total_noise(cds, held) * 1e6)
    emit("noise_cds_uv", cds * 1e6)
    emit("noise_held_uv", held * 1e6)


if __name__ == "__main__":
    raise SystemExit(run(main))
