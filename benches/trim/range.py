#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# range.py  the TRIM_VOUT range against the untrimmed output level's spread
# ------------------------------------------------------------------------------
# Reads the run folders that `signoff sim signoff/ldo.toml untrimmed --samples N`
# leaves (one folder a mismatch sample, each with its run.log), takes each
# sample's untrimmed_centre_mv (the centre of VOUT's span from -10 to +10 mA,
# less 0.9 V), and checks that the mean plus and minus 4.5 sigma lies inside
# what the trim can take out.
#
# The trim's reach follows from the divider as drawn (ip/ldo_ladder.py): FB
# takes 98 of 147 units at code 0, and TRIM_VOUT code c (-32 to 31) moves its
# tap by -c quarter-units, so VOUT is trimmed by the factor 98 / (98 - c/4). A
# sample whose untrimmed level is 0.9 V + e is centred by the code with
# 98 (0.9 + e) = 0.9 (98 - c/4), e = -0.9 c / 392 V: code +31 takes out
# e = -71.17 mV, code -32 e = +73.47 mV.
#
#   range.py FOLDER [--count N]      exit 0 inside, 1 outside, 2 on bad input
import argparse
import re
import statistics
import sys
from pathlib import Path

UNITS_TO_FB = 98
CODES = range(-32, 32)
SIGMAS = 4.5
FIGURE = re.compile(r"^untrimmed_centre_mv\s*=\s*(\S+)\s*$", re.M)


def reach_mv():
    """The untrimmed errors that the most negative and most positive codes centre: (low, high)."""
    errors = [-900.0 * code / (4 * UNITS_TO_FB) for code in CODES]
    return min(errors), max(errors)


def read_samples(folder):
    """One untrimmed_centre_mv from each sample's run.log under folder."""
    if not folder.is_dir():
        raise ValueError(f"no folder {folder}")
    logs = sorted(folder.glob("*sample*/run.log"))
    if not logs:
        raise ValueError(f"no sample's run.log under {folder}")
    values = []
    for log in logs:
        found = FIGURE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} lines 'untrimmed_centre_mv = number', not one")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise ValueError(f"{log}: untrimmed_centre_mv is not a number: {found[0]}") from None
    return values


def judge(values):
    """Mean, sigma, the 4.5-sigma band and whether the reach holds it."""
    if len(values) < 2:
        raise ValueError("a spread needs 2 samples or more")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    low, high = mean - SIGMAS * sigma, mean + SIGMAS * sigma
    reach_low, reach_high = reach_mv()
    return {
        "samples": len(values), "mean_mv": mean, "sigma_mv": sigma,
        "band_low_mv": low, "band_high_mv": high,
        "reach_low_mv": reach_low, "reach_high_mv": reach_high,
        "inside": reach_low <= low and high <= reach_high,
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--count", type=int, default=200, help="samples the run must hold")
    args = parser.parse_args(argv)
    try:
        values = read_samples(args.folder)
        if len(values) != args.count:
            raise ValueError(f"{len(values)} samples under {args.folder}, not {args.count}")
        result = judge(values)
    except ValueError as error:
        print(f"range.py: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        if name != "inside":
            print(f"{name} = {value:.4g}")
    print(f"trim range {'holds' if result['inside'] else 'does not hold'} mean +- {SIGMAS} sigma")
    return 0 if result["inside"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
