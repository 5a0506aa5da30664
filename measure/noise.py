import re
from pathlib import Path

import numpy as np

from measure.spice import ROOT, logical_lines, positional
from measure.table import MeasureError, emit, need_increasing, need_points, read_table, run, run_folder

# NOISE GROUPS
# First match wins. Device paths are lower case, as ngspice names them in the noise1 plot. An
# extracted conveyor's devices are renamed back to their schematic names first (conveyor_names), and
# the conveyor group keeps only what matches no schematic device, such as dummies. The sampler's only
# resistors are the load's legs, so the load is every rppd (its device nr1) in the sampler, under
# the schematic's names or the extraction's.
GROUPS = [
    ("mrd", re.compile(r"\.xmrd\.")),
    ("mirror", re.compile(r"\.xconv\.x(minput|moutput|rinput|routput|mleg|rleg|mreplica|rreplica|cfilter)")),
    ("sink", re.compile(r"\.xconv\.x(msink|rsink|mref|rref)")),
    ("follower", re.compile(r"\.xconv\.x(mfollower|mshunt|mpsource|mnsource|rnsource|rdamp|cdamp|riso|cloop)")),
    ("conveyor", re.compile(r"\.xconv\.")),
    ("amplifier", re.compile(r"\.xamp\.")),
    ("load", re.compile(r"\.xsamp\.[^.]+\.nr1\.")),
    ("sampler", re.compile(r"\.xsamp\.")),
    ("column", re.compile(r"\.xdut\.")),
    ("vref", re.compile(r"\.rvref\.")),
    ("vrst", re.compile(r"\.rvrst\.")),
    ("vcm", re.compile(r"\.rvcm\.|\.rnoise_vcm\.")),
    ("irefc", re.compile(r"\.rnoise_irefc\.")),
    ("irefa", re.compile(r"\.rnoise_irefa\.")),
    ("bench", re.compile(r".")),
]
GROUP_NAMES = [name for name, _ in GROUPS]

# Every column of an imager shares these references, so their part is the same in each column of a
# row and shows as row noise.
SHARED = ["vref", "vrst", "vcm", "irefc", "irefa"]
RENAMED = re.compile(r"\.xconv\.[^.]+\.")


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


# HELD WINDOWS
# A sample's bottom plate opens at t1 and its top gate one clock later, at t2 = t1 + tw. In that
# window OUTS still follows Z while the sample cap floats, and when the bottom plate returns to VCM
# the held value is
#     S = (1 - s) V(t1) + s V(t2) = V(t1) + s D,    D = V(t2) - V(t1),
# with s the held share. A CDS pair R - S of two such samples dt apart is then
#     [V_R(t1) - V_S(t1)] + s [D_R - D_S].
# The first term is the CDS part from the tracking spectrum. D comes from the window's own network
# (sample cap floating), whose spectrum P_W is taken at the signal sample. The reset sample sees the
# same network, so D_R - D_S has the spectrum P_W times 4 sin^2(pi f tw) for each change and
# 4 sin^2(pi f dt) for the pair. The cross term between V(t1) and D is left out. In a stationary
# network it is negative, cov(V(t1), D) = R(tw) - R(0), so leaving it out keeps the sum on the high
# side. For white noise the pair's held part is sqrt(2) times one window's.

def held_share(c_held, c_tied):
    """Share of a change in the window that stays on the held plate, from OUTS's capacitance with
    the bottom plate floating and with it back on VCM."""
    if not (c_held > 0 and c_tied > 0):
        raise MeasureError(f"held share: capacitances {c_held:g} F and {c_tied:g} F must be positive")
    if c_held >= c_tied:
        raise MeasureError(f"held share: {c_held:g} F floating is not below {c_tied:g} F tied")
    return c_held / c_tied


def held_noise(f, psd, gain, tw, dt, share):
    """RMS of s [D_R - D_S] referred back through gain, both samples' windows counted."""
    if share < 0:
        raise MeasureError(f"held noise: share factor {share:g} is negative")
    if not tw > 0:
        raise MeasureError(f"held noise: window {tw:g} s is not positive")
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    weighted = psd * sampling_weight(f, tw)
    return share * sampled_noise(f, weighted, gain, dt)


def total_noise(cds, held):
    return float(np.hypot(cds, held))


# SAMPLES OF THE SAMPLE COMMAND
# A sample command holds one sample alone, so the next stage forms its own differences, and their
# noise depends on the times between the samples that it combines. The variance of a combination
# sum a_k V(t_k) is sum a_k a_l R(t_k - t_l), with R(tau) the integral of the one-sided spectrum
# times cos(2 pi f tau). Each R is integrated exactly over every interval of the grid with the
# density linear between points, so a lag far longer than the grid's spacing needs no averaging.
# The band is the deck's, from 1 Hz, and noise below it is left out.
FRAME_TIME = 1 / 30  # s, 30 frames a second
SHORT_FRAME_TIME = 1e-3  # s
SAMPLE_PERIOD = 2.4e-6  # s, the sample command's 47 clocks and one idle clock
SAMPLES_AVERAGED = 4

# The frame difference keeps the column's noise below LOW_BAND_TOP, where a CDS pair 2.8 us apart
# weighs it by less than 0.031. The tracking spectrum's 1/f part falls to its white floor near
# 10 kHz at tt, so this splits the two.
LOW_BAND_TOP = 10e3  # Hz


def check_spectrum(f, psd, what):
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    need_points(f, 2, what)
    need_increasing(f, f"{what} frequency axis")
    if len(psd) != len(f):
        raise MeasureError(f"{what}: {len(f)} frequencies against {len(psd)} densities")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise MeasureError(f"{what}: a frequency or density is not finite")
    if np.any(psd < 0):
        raise MeasureError(f"{what}: negative power density")
    return f, psd


def correlation(f, psd, lag):
    """Integral of psd cos(2 pi f lag) df over the grid, the density linear on each interval."""
    f, psd = check_spectrum(f, psd, "correlation")
    omega = 2 * np.pi * abs(lag)
    middle = 0.5 * (f[1:] + f[:-1])
    half = 0.5 * np.diff(f)
    level = 0.5 * (psd[1:] + psd[:-1])
    tilt = 0.5 * (psd[1:] - psd[:-1])
    x = omega * half

    # sin(x)/x and (sin x - x cos x)/x^2, the latter by its series where it would cancel
    even = np.sinc(x / np.pi)
    small = np.abs(x) < 1e-3
    safe = np.where(small, 1.0, x)
    odd = np.where(small, x / 3 - x ** 3 / 30, (np.sin(safe) - safe * np.cos(safe)) / safe ** 2)

    parts = 2 * half * (level * np.cos(omega * middle) * even - tilt * np.sin(omega * middle) * odd)
    return float(np.sum(parts))


def combination_power(f, psd, times, weights):
    """Variance of sum weights[k] V(times[k]) for a stationary V with the one-sided density psd."""
    times = np.asarray(times, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if times.ndim != 1 or len(times) == 0 or times.shape != weights.shape:
        raise MeasureError(f"sample combination: {times.size} times against {weights.size} weights")
    lags = np.round(np.abs(times[:, None] - times[None, :]), 15)
    products = weights[:, None] * weights[None, :]
    power = 0.0
    for lag in np.unique(lags):
        power += np.sum(products[lags == lag]) * correlation(f, psd, lag)

    # Rounding can leave a cancelled combination slightly below zero, never more
    scale = np.sum(np.abs(products)) * correlation(f, psd, 0.0)
    if power < -1e-9 * scale:
        raise MeasureError(f"sample combination: variance {power:g} is negative")
    return max(power, 0.0)


def band_below(f, psd, top):
    """The spectrum up to top, with a point added at top by linear interpolation."""
    f, psd = check_spectrum(f, psd, "low band")
    if not f[0] < top <= f[-1]:
        raise MeasureError(f"low band: {top:g} Hz is outside the spectrum's {f[0]:g} to {f[-1]:g} Hz")
    inside = f < top
    return (np.append(f[inside], top), np.append(psd[inside], np.interp(top, f, psd)))


def averaged_ends(spacing, count, period):
    """Times and weights of the difference of two means of count samples, period apart, ends spacing apart."""
    if count < 1 or count != int(count):
        raise MeasureError(f"multiple sampling: {count} samples is not a positive whole number")
    if not (spacing > 0 and period > 0):
        raise MeasureError(f"multiple sampling: spacing {spacing:g} s and period {period:g} s must be positive")
    if (count - 1) * period >= spacing:
        raise MeasureError(f"multiple sampling: {count} samples {period:g} s apart overlap the next end")
    first = np.arange(count) * period
    times = np.concatenate((first, first + spacing))
    weights = np.concatenate((np.full(count, 1 / count), np.full(count, -1 / count)))
    return times, weights


def sample_noise(track, window, gain, tw, share, times, weights):
    """RMS of a combination of held samples, referred back through gain, each sample's held window
    counted as in the CDS pair (held_noise)."""
    if gain == 0:
        raise MeasureError("sample noise: gain is zero")
    if share < 0:
        raise MeasureError(f"sample noise: share factor {share:g} is negative")
    if not tw > 0:
        raise MeasureError(f"sample noise: window {tw:g} s is not positive")
    times = np.asarray(times, dtype=float)
    weights = np.asarray(weights, dtype=float)
    tracked = combination_power(*track, times, weights)
    held = share ** 2 * combination_power(*window, np.concatenate((times, times + tw)),
                                          np.concatenate((-weights, weights)))
    return float(np.sqrt(tracked + held) / abs(gain))


def mode_noise(track, window, gain, tw, share, dt):
    """The sample command's figures, in V at the gate."""
    def below(spectrum):
        return band_below(*spectrum, LOW_BAND_TOP)

    def pair(spacing):
        return [0.0, spacing], [1.0, -1.0]

    figures = {
        "noise_single": sample_noise(track, window, gain, tw, share, [0.0], [1.0]),
        "noise_frame": sample_noise(track, window, gain, tw, share, *pair(FRAME_TIME)),
        "noise_frame_1ms": sample_noise(track, window, gain, tw, share, *pair(SHORT_FRAME_TIME)),
        "noise_frame_low": sample_noise(below(track), below(window), gain, tw, share, *pair(FRAME_TIME)),
        "noise_frame_n4": sample_noise(track, window, gain, tw, share,
                                       *averaged_ends(FRAME_TIME, SAMPLES_AVERAGED, SAMPLE_PERIOD)),
        "noise_cds_low": sample_noise(below(track), below(window), gain, tw, share, *pair(dt)),
    }
    return figures


def read_raw(path):
    """Names and a points-by-vectors array from an ngspice binary rawfile of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path.name}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasureError(f"{path.name}: bad variable line '{line}'")
            names.append(parts[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path.name}: header lacks the variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path.name}: complex vectors, real noise spectra expected")
    if count != len(names) or count < 2 or points < 2:
        raise MeasureError(f"{path.name}: {len(names)} variables listed, {count} declared, {points} points")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path.name}: {len(body)} bytes of values, {8 * count * points} expected")
    data = np.frombuffer(body, dtype="<f8")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: a value is not finite")
    return names, data


def device_totals(names):
    """Positions of each device's total noise. ngspice also lists the parts as TOTAL_PART."""
    devices = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = []
    seen = set()
    for position, name in enumerate(names):
        if name not in devices or name in seen:
            continue
        seen.add(name)
        stem, _, _ = name.rpartition("_")
        while stem and stem not in devices:
            stem, _, _ = stem.rpartition("_")
        if stem in ("", "onoise"):
            totals.append(position)
    if not totals:
        raise MeasureError("device noise: no device totals in the noise plot")
    return totals


def group_of(device, renames=None):
    path = device.removeprefix("onoise_")
    instance = RENAMED.search(path)
    if instance and renames and instance[0] in renames:
        path = path.replace(instance[0], renames[instance[0]], 1)
    for name, pattern in GROUPS:
        if pattern.search("." + path + "."):
            return name
    raise MeasureError(f"device noise: {device} has no group")


# EXTRACTED CONVEYOR
# Extraction renumbers the devices and splits fingers, but keeps the labelled nets. A MOS device is
# known by its model, gate, bulk and its pair of channel terminals, any other by its model and
# terminals. Every finger of a device shares its key, and dummies (channel shorted) match nothing.

def subcircuit_devices(path, cell):
    """Name, nets and model of each X line of one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    devices = []
    inside = False
    for line in logical_lines(path.read_text()):
        fields = positional(line.split())
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return devices
        elif inside and keyword.startswith("x"):
            if len(fields) < 4:
                raise MeasureError(f"{path.name}: device line '{line}' has no model")
            devices.append((keyword, [net.lower() for net in fields[1:-1]], fields[-1].lower()))
    raise MeasureError(f"{path.name}: no complete subcircuit {cell}")


def device_key(nets, model):
    if "nmos" in model or "pmos" in model:
        if len(nets) != 4:
            raise MeasureError(f"device key: {model} with {len(nets)} terminals")
        drain, gate, source, bulk = nets
        if drain == source:
            return None
        return model, gate, bulk, frozenset((drain, source))
    return model, frozenset(nets)


def conveyor_names(cells, schematic=ROOT / "spice" / "conveyor.spice", instance=".xconv."):
    """Path renames from the netlist that was simulated to the schematic's device names."""
    known = {}
    for name, nets, model in subcircuit_devices(schematic, "conveyor"):
        key = device_key(nets, model)
        if key is not None:
            known.setdefault(key, name)
    renames = {}
    for name, nets, model in subcircuit_devices(cells, "conveyor"):
        key = device_key(nets, model)
        if key in known:
            renames[f"{instance}{name}."] = f"{instance}{known[key]}."
    return renames


def group_power(names, data, renames=None):
    """Output noise power density of each group, from the devices' totals in the noise plot."""
    power = {group: np.zeros(data.shape[0]) for group in GROUP_NAMES}
    for position in device_totals(names):
        power[group_of(names[position], renames)] += data[:, position] ** 2
    return power


def noise_breakdown(names, data, gain, spacing, renames=None):
    """Gate-referred CDS noise of each group. The groups' squares add up to the total."""
    try:
        frequency = data[:, names.index("frequency")]
        spectrum = data[:, names.index("onoise_spectrum")]
    except ValueError:
        raise MeasureError("device noise: no frequency or onoise_spectrum vector") from None
    power = group_power(names, data, renames)
    summed = sum(power.values())
    if not np.allclose(summed, spectrum ** 2, rtol=0.01, atol=0):
        worst = np.max(np.abs(summed / spectrum ** 2 - 1))
        raise MeasureError(f"device noise: device totals differ from the output noise by {100 * worst:.3g}%")
    return {group: sampled_noise(frequency, density, gain, spacing) for group, density in power.items()}


def shared_noise(groups):
    """The references' part of the CDS noise. Their groups' spectra are independent, so they add in power."""
    missing = [name for name in SHARED if name not in groups]
    if missing:
        raise MeasureError(f"shared noise: no group {', '.join(missing)}")
    return float(np.sqrt(sum(groups[name] ** 2 for name in SHARED)))


def main():
    folder = run_folder()
    track = read_table(folder / "noise_track.txt", min_rows=2)
    window = read_table(folder / "noise_window.txt", min_rows=2)
    params = read_table(folder / "noise_params.txt")
    names, data = read_raw(folder / "noise_spectra.bin")
    if len(params) != 1:
        raise MeasureError(f"noise_params.txt: {len(params)} rows, exactly one expected")
    gain = params.column("gain")[0]
    spacing = params.column("dt")[0]

    cds = cds_noise(track.column("frequency"), track.column("psd"), gain, spacing)
    share = held_share(params.column("c_held")[0], params.column("c_tied")[0])
    held = held_noise(window.column("frequency"), window.column("psd"), gain,
                      params.column("tw")[0], spacing, share)
    renames = conveyor_names(folder / "cells.spice")
    groups = noise_breakdown(names, data, gain, spacing, renames)

    emit("noise_uv", total_noise(cds, held) * 1e6)
    emit("noise_cds_uv", cds * 1e6)
    emit("noise_held_uv", held * 1e6)
    emit("held_share", share)
    for group, value in groups.items():
        emit(f"noise_{group}_uv", value * 1e6)
    emit("noise_shared_uv", shared_noise(groups) * 1e6)

    spectra = [(table.column("frequency"), table.column("psd")) for table in (track, window)]
    for name, value in mode_noise(*spectra, gain, params.column("tw")[0], share, spacing).items():
        emit(f"{name}_uv", value * 1e6)


if __name__ == "__main__":
    raise SystemExit(run(main))
