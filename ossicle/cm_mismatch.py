"""Output CM error over mismatch: the samples of the cm_mismatch bench against the cm_error limit."""

import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^cm_error_mv = (\S+)$", re.MULTILINE)


class SummaryError(ValueError):
    pass


def sample_values(folder, samples):
    """cm_error_mv of each sample, read from the post logs of one signoff sim run."""
    logs = sorted(Path(folder).glob("spec/cm_mismatch/*_sample_*/post.log"))
    if len(logs) != samples:
        raise SummaryError(f"{folder}: {len(logs)} sample logs where {samples} were run")
    values = []
    for log in logs:
        found = FIGURE.findall(log.read_text())
        if len(found) != 1:
            raise SummaryError(f"{log}: {len(found)} lines of cm_error_mv where one was printed")
        try:
            value = float(found[0])
        except ValueError:
            raise SummaryError(f"{log}: cm_error_mv is {found[0]!r}") from None
        if not math.isfinite(value):
            raise SummaryError(f"{log}: cm_error_mv is not finite")
        values.append(value)
    return values


def summary(values, corner_mv, limit_mv):
    """Mean and spread of the signed samples, and the worst case with the corner figure added."""
    if len(values) < 2:
        raise SummaryError("a spread needs two samples or more")
    if not (math.isfinite(corner_mv) and corner_mv >= 0):
        raise SummaryError(f"corner cm_error of {corner_mv} mV is not a distance")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    total = abs(mean) + 3 * sigma + corner_mv
    return {
        "samples": len(values),
        "mean_mv": mean,
        "sigma_mv": sigma,
        "three_sigma_mv": 3 * sigma,
        "worst_sample_mv": max(values, key=abs),
        "corner_cm_error_mv": corner_mv,
        "total_mv": total,
        "limit_mv": limit_mv,
        "within": total <= limit_mv,
    }


def limit_of(path, row="cm_error"):
    """The max of one spec row in a limits file."""
    with open(path, "rb") as handle:
        rows = [spec for spec in tomllib.load(handle).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SummaryError(f"{path}: no single row {row} with a max")
    return float(rows[0]["max"])


def report(figures, corner_source):
    lines = [f"{name} = {value:.4g}" for name, value in figures.items() if name != "within"]
    lines.append(f"corner_source = {corner_source}")
    lines.append("verdict = " + ("within" if figures["within"] else "over") + " the limit (|mean| + 3 sigma + corner)")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ossicle.cm_mismatch")
    parser.add_argument("folder", help="--out folder of a signoff sim run of cm_mismatch")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner-mv", type=float, required=True, help="worst corner cm_error of the passband bench")
    parser.add_argument("--corner-source", default="given")
    parser.add_argument("--limits", default="signoff/channel.limits.toml")
    args = parser.parse_args(argv)
    try:
        figures = summary(sample_values(args.folder, args.samples), args.corner_mv, limit_of(args.limits))
    except (SummaryError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"cm_mismatch: {error}", file=sys.stderr)
        return 1
    print(report(figures, args.corner_source), end="")
    return 0 if figures["within"] else 1


if __name__ == "__main__":
    sys.exit(main())
