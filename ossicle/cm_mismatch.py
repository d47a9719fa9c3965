"""Output CM error over mismatch: the samples of the cm_mismatch bench against the cm_error limit."""

import argparse
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^cm_error_mv = (\S+)$", re.MULTILINE)
REPORT = "build/signoff/channel/report.json"
ROW = "cm_error"
ROW_FIGURE = "passband.cm_error_mv"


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


def row_of(path, row=ROW):
    with open(path, "rb") as handle:
        rows = [spec for spec in tomllib.load(handle).get("spec", []) if spec.get("name") == row]
    if len(rows) != 1:
        raise SummaryError(f"{path}: no single row {row}")
    return rows[0]


def limit_of(path, row=ROW):
    """The max of one spec row in a limits file."""
    spec = row_of(path, row)
    if "max" not in spec:
        raise SummaryError(f"{path}: no single row {row} with a max")
    return float(spec["max"])


def corner_from_report(path, row=ROW):
    """The row's figure in a sign-off report, which is its worst corner, and where it came from.

    signoff records a row's figure only when every corner gave a value, so a run that lost a corner, or
    left the spec check out, has none.
    """
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: no sign-off report; run signoff on the channel or give CM_CORNER_MV")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SummaryError(f"{path}: not a report ({error})") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise SummaryError(f"{path}: no figures")
    found = [name for name in (f"spec.{row}", f"spec.{row}.schematic") if name in figures]
    if len(found) != 1:
        raise SummaryError(f"{path}: no figure spec.{row}; the run did not measure it at every corner")
    value = figures[found[0]]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SummaryError(f"{path}: {found[0]} is {value!r}, not a distance")
    return float(value), f"worst corner of {found[0]} in {path}, verdict {report.get('verdict', 'not given')}"


def corner_figure(args):
    """The corner figure from the command line, or else from the last sign-off run."""
    if args.corner_mv is not None:
        return args.corner_mv, args.corner_source or "given on the command line"
    spec = row_of(args.limits)
    if spec.get("figure") != ROW_FIGURE:
        raise SummaryError(f"{args.limits}: row {ROW} reads {spec.get('figure')!r}, not {ROW_FIGURE}")
    return corner_from_report(args.report)


def report(figures, corner_source):
    lines = [f"{name} = {value:.4g}" for name, value in figures.items() if name != "within"]
    lines.append(f"corner_source = {corner_source}")
    lines.append("verdict = " + ("within" if figures["within"] else "over") + " the limit (|mean| + 3 sigma + corner)")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ossicle.cm_mismatch")
    parser.add_argument("folder", nargs="?", help="--out folder of a signoff sim run of cm_mismatch")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--corner-mv", type=float, help="worst corner cm_error of the passband bench")
    parser.add_argument("--corner-source", help="the run that gave --corner-mv")
    parser.add_argument("--report", default=REPORT, help="report.json of the last sign-off run of the channel")
    parser.add_argument("--corner-only", action="store_true", help="print the corner figure and stop")
    parser.add_argument("--limits", default="signoff/channel.limits.toml")
    args = parser.parse_args(argv)
    if not args.corner_only and (args.folder is None or args.samples is None):
        parser.error("a folder and --samples are needed")
    try:
        corner_mv, corner_source = corner_figure(args)
        if args.corner_only:
            print(f"corner_cm_error_mv = {corner_mv:.4g}\ncorner_source = {corner_source}")
            return 0
        figures = summary(sample_values(args.folder, args.samples), corner_mv, limit_of(args.limits))
    except (SummaryError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"cm_mismatch: {error}", file=sys.stderr)
        return 1
    print(report(figures, corner_source), end="")
    return 0 if figures["within"] else 1


if __name__ == "__main__":
    sys.exit(main())
