"""Read-chain noise estimate from the .noise spectra of benches/noise.sp (run as its post script)."""

import math
import os
import sys

from tyrslope.measure import MeasureError, read_table

# Reset decision at count 53 to the signal decision of code 255 at count 392
CDS_SPACING_S = 33.9e-6


def cds_weight_integral(f_low, f_high, spacing):
    """Integral of 4 sin^2(pi f dt) over one frequency bin, in closed form."""
    return 2 * (f_high - f_low) - (math.sin(2 * math.pi * f_high * spacing) - math.sin(2 * math.pi * f_low * spacing)) / (math.pi * spacing)


def sinc_squared(frequency, window):
    if window <= 0:
        return 1.0
    argument = math.pi * frequency * window
    return 1.0 if argument == 0 else (math.sin(argument) / argument) ** 2


def cds_variance(frequencies, densities, spacing=CDS_SPACING_S, integration=0.0):
    """Variance after the two conversions are subtracted, for a one-sided density in V^2/Hz.

    Each conversion samples the noise at one decision, seen through the comparator's integration
    window (sinc squared) where one is given. The difference of two samples dt apart weights the
    spectrum by 4 sin^2(pi f dt). The density is taken as constant across each bin, so the fast
    ripple of the weight is integrated exactly however coarse the frequency grid is.
    """
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("a spectrum needs two or more points, one density each")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    if any(density < 0 or not math.isfinite(density) for density in densities):
        raise MeasureError("a noise density is negative or not finite")

    total = 0.0
    for index in range(len(frequencies) - 1):
        f_low, f_high = frequencies[index], frequencies[index + 1]
        middle = math.sqrt(f_low * f_high) if f_low > 0 else f_high / 2
        density = math.sqrt(densities[index] * densities[index + 1]) if min(densities[index], densities[index + 1]) > 0 else 0.5 * (densities[index] + densities[index + 1])
        total += density * sinc_squared(middle, integration) * cds_weight_integral(f_low, f_high, spacing)
    return total


def spectrum(path, name):
    table = read_table(path, scale="frequency")
    frequency = table.get("frequency")
    density = table.get(name)
    if frequency is None or density is None:
        raise MeasureError(f"{path} holds no frequency and {name} columns")
    return frequency, density


def scalars(path):
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split("=")
                if len(words) != 2:
                    raise MeasureError(f"{path}: unreadable line {line.strip()!r}")
                values[words[0].strip()] = float(words[1])
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    return values


def estimate(folder):
    """Column-referred read noise in V rms, with its parts."""
    values = scalars(os.path.join(folder, "noise_scalars.txt"))
    for name in ("alpha", "integration_s"):
        if name not in values:
            raise MeasureError(f"noise_scalars.txt has no {name}")
    alpha, integration = values["alpha"], values["integration_s"]
    if not 0.2 < alpha < 0.6:
        raise MeasureError(f"coupling gain {alpha:.3f} is outside 0.2 to 0.6")
    if not 0 < integration < 50e-9:
        raise MeasureError(f"integration time {integration:.3g} s is outside 0 to 50 ns")

    # Chain at the comparator gates, referred back through the coupling network
    frequencies, densities = spectrum(os.path.join(folder, "chain_noise.txt"), "onoise_spectrum")
    chain = cds_variance(frequencies, [density ** 2 for density in densities]) / alpha ** 2

    # Comparator, already referred to the column source
    frequencies, densities = spectrum(os.path.join(folder, "comparator_noise.txt"), "inoise_spectrum")
    comparator = cds_variance(frequencies, [density ** 2 for density in densities], integration=integration)

    return {
        "chain_mv": math.sqrt(chain) * 1e3,
        "comparator_mv": math.sqrt(comparator) * 1e3,
        "read_noise_mv": math.sqrt(chain + comparator) * 1e3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is unset", file=sys.stderr)
        return 1
    try:
        figures = estimate(folder)
    except MeasureError as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
