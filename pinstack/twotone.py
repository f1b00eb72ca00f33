"""Two-tone intermodulation from a stepped transient: python3 -m pinstack.twotone [options]."""

import math
import sys

from pinstack import measure
from pinstack.measure import MeasureError
from pinstack.post import Parser, count, positive_float, read_wrdata, real_vector, run_path

# An IM3 product closer than this to the floor record's level is reported as buried.
BURIED_MARGIN_DB = 10.0

# The floor record must carry the lower tone alone.
SINGLE_TONE_REJECTION_DB = 40.0


def common_period(f1, f2):
    whole = []
    for freq in (f1, f2):
        if not (math.isfinite(freq) and freq > 0 and freq == round(freq)):
            raise MeasureError(f"tone frequency {freq:g} Hz is not a positive whole number of hertz")
        whole.append(int(round(freq)))
    if whole[0] == whole[1]:
        raise MeasureError("the two tones have the same frequency")
    return 1.0 / math.gcd(*whole)


def product_frequencies(f1, f2):
    """The two tones and their third-order products, by name, lower tone first."""
    low, high = sorted((f1, f2))
    if 2 * low - high <= 0:
        raise MeasureError(f"tones at {low:g} Hz and {high:g} Hz put the lower IM3 product at or below zero")
    return {
        "tone_low": low,
        "tone_high": high,
        "im3_low": 2 * low - high,
        "im3_high": 2 * high - low,
    }


def amplitudes(time, value, f1, f2, t_stop, periods):
    """Peak amplitudes at the tones and IM3 products over whole common periods ending at t_stop."""
    period = common_period(f1, f2)
    result = {}
    for name, freq in product_frequencies(f1, f2).items():
        cycles = int(round(freq * period * periods))
        result[name] = abs(measure.fundamental(time, value, freq, t_stop, cycles))
    return result


def tone_dbm(first, second):
    """Power of one tone in dBm, the mean of the two tones' powers."""
    return float(measure.dbm(math.sqrt((first**2 + second**2) / 2)))


def intercept(pout_dbm, im3_low_dbm, im3_high_dbm):
    worst = max(im3_low_dbm, im3_high_dbm)
    return pout_dbm + (pout_dbm - worst) / 2


def level_windows(levels, level_time, read_time, start=0.0):
    if levels < 1:
        raise MeasureError("at least one level is needed")
    if read_time > level_time * (1 + 1e-9):
        raise MeasureError("the read window is longer than a level")
    return [start + (index + 1) * level_time for index in range(levels)]


def read_periods(f1, f2, read_time):
    period = common_period(f1, f2)
    periods = read_time / period
    if periods < 1 - 1e-9 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(
            f"read window {read_time:g} s is not a whole number of common periods ({period:g} s)"
        )
    return int(round(periods))


def level_figures(time, vout, vin, f1, f2, levels, level_time, read_time, start=0.0):
    """Input and output tone powers, IM3 products and OIP3 at each level."""
    periods = read_periods(f1, f2, read_time)
    figures = []
    for t_stop in level_windows(levels, level_time, read_time, start):
        out = amplitudes(time, vout, f1, f2, t_stop, periods)
        into = amplitudes(time, vin, f1, f2, t_stop, periods)
        if min(out["tone_low"], out["tone_high"], into["tone_low"], into["tone_high"]) <= 0:
            raise MeasureError(f"the level ending at {t_stop:g} s has no signal at a tone")
        pout = tone_dbm(out["tone_low"], out["tone_high"])
        im3_low = float(measure.dbm(out["im3_low"]))
        im3_high = float(measure.dbm(out["im3_high"]))
        figures.append(
            {
                "pin_dbm": tone_dbm(into["tone_low"], into["tone_high"]),
                "pout_dbm": pout,
                "im3_low_dbm": im3_low,
                "im3_high_dbm": im3_high,
                "oip3_dbm": intercept(pout, im3_low, im3_high),
            }
        )
    return figures


def floor_figures(time, vout, f1, f2, levels, level_time, read_time, start=0.0):
    """Output at the IM3 frequencies when the lower tone runs alone, at each level."""
    periods = read_periods(f1, f2, read_time)
    floors = []
    for t_stop in level_windows(levels, level_time, read_time, start):
        out = amplitudes(time, vout, f1, f2, t_stop, periods)
        if out["tone_low"] <= 0:
            raise MeasureError(f"the floor record has no lower tone in the level ending at {t_stop:g} s")
        rejection = float(measure.db20(out["tone_low"] / max(out["tone_high"], 1e-300)))
        if rejection < SINGLE_TONE_REJECTION_DB:
            raise MeasureError(
                f"the floor record carries the upper tone only {rejection:.1f} dB below the lower "
                f"in the level ending at {t_stop:g} s; it must hold one tone"
            )
        floors.append(float(measure.dbm(max(out["im3_low"], out["im3_high"]))))
    return floors


def judge(levels, floors):
    """Mark levels whose larger IM3 product does not clear the floor, and add IM3 slopes."""
    if len(levels) != len(floors):
        raise MeasureError(f"{len(levels)} two-tone levels against {len(floors)} floor levels")
    for index, (level, floor) in enumerate(zip(levels, floors)):
        worst = max(level["im3_low_dbm"], level["im3_high_dbm"])
        level["floor_dbm"] = floor
        level["buried"] = worst < floor + BURIED_MARGIN_DB
        if index:
            before = levels[index - 1]
            step = level["pin_dbm"] - before["pin_dbm"]
            if step <= 0:
                raise MeasureError(f"level {index + 1} is not driven harder than level {index}")
            earlier = max(before["im3_low_dbm"], before["im3_high_dbm"])
            level["im3_slope"] = (worst - earlier) / step
    return levels


def summary(levels):
    """OIP3 at the gentlest level that clears the floor, or None when none does."""
    for level in levels:
        if not level["buried"]:
            return level["oip3_dbm"]
    return None


# Command line

def build_parser():
    parser = Parser(prog="python3 -m pinstack.twotone")
    parser.add_argument("--file", default="twotone.txt")
    parser.add_argument("--floor-file", default="onetone.txt")
    parser.add_argument("--f1", type=positive_float, required=True)
    parser.add_argument("--f2", type=positive_float, required=True)
    parser.add_argument("--levels", type=count, required=True)
    parser.add_argument("--level-time", type=positive_float, required=True)
    parser.add_argument("--read-time", type=positive_float, required=True)
    return parser


def figures_from(options):
    path = run_path(options.file)
    time, vectors = read_wrdata(path, "time")
    levels = level_figures(
        time,
        real_vector(vectors, "vout", path),
        real_vector(vectors, "vin", path),
        options.f1,
        options.f2,
        options.levels,
        options.level_time,
        options.read_time,
    )

    floor_path = run_path(options.floor_file)
    floor_time, floor_vectors = read_wrdata(floor_path, "time")
    floors = floor_figures(
        floor_time,
        real_vector(floor_vectors, "vout", floor_path),
        options.f1,
        options.f2,
        options.levels,
        options.level_time,
        options.read_time,
    )
    judge(levels, floors)

    low, high = sorted((options.f1, options.f2))
    figures = [("tone_low_mhz", low / 1e6), ("tone_high_mhz", high / 1e6), ("levels", len(levels))]
    for number, level in enumerate(levels, start=1):
        for name in ("pin_dbm", "pout_dbm", "im3_low_dbm", "im3_high_dbm", "oip3_dbm", "floor_dbm"):
            figures.append((f"level{number}_{name}", level[name]))
        figures.append((f"level{number}_buried", 1 if level["buried"] else 0))
        if "im3_slope" in level:
            figures.append((f"level{number}_im3_slope", level["im3_slope"]))
    buried = sum(level["buried"] for level in levels)
    figures.append(("buried_levels", buried))
    oip3 = summary(levels)
    if oip3 is not None:
        figures.append(("oip3_dbm", oip3))
    return figures, buried


def main(argv=None):
    try:
        options = build_parser().parse_args(argv)
        figures, buried = figures_from(options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not a finite number")
    except MeasureError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    if buried:
        print(f"twotone: {buried} level(s) within {BURIED_MARGIN_DB:g} dB of the floor", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
