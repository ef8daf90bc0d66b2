# Long records outside CI

import argparse
import csv
import math
import os
import re
import subprocess
import sys

LOW_LIMIT = 1.164
HIGH_LIMIT = 1.236
DRAWN = "schtill_ea, schtill_ccfb, schtill_comp and schtill_pass from their extracted layouts (capacitance only), schtill_bias and schtill_div from their schematics"
SAMPLE = re.compile(r"^(\S+) vdd=([0-9.]+) sample (\d+)$")


class RecordError(Exception):
    pass


def commit_label(root="."):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the commit: {error}")
    return head + (" with local changes" if dirty else "")


# Read the mismatch samples of the dc bench
def read_samples(path, corner):
    if not os.path.exists(path):
        raise RecordError(f"{path} is missing")
    samples = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] not in ("vout_mismatch_min", "vout_mismatch_max"):
                continue
            match = SAMPLE.match(line["where"].strip())
            if not match:
                raise RecordError(f"{path}: cannot read the condition '{line['where']}'")
            if match.group(1) != corner:
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: '{line['value']}' is not a number")
            if not math.isfinite(value):
                raise RecordError(f"{path}: {line['row']} at {line['where']} is {value}")
            key = (float(match.group(2)), int(match.group(3)))
            samples.setdefault(key, {})[line["row"]] = value
    return samples


def summarise(samples, expected):
    supplies = sorted({vdd for vdd, _ in samples})
    if not supplies:
        raise RecordError("no mismatch sample was found")
    rows = []
    for vdd in supplies:
        lows, highs = [], []
        for (supply, number), values in sorted(samples.items()):
            if supply != vdd:
                continue
            if set(values) != {"vout_mismatch_min", "vout_mismatch_max"}:
                raise RecordError(f"sample {number} at {vdd} V lacks a figure")
            lows.append((values["vout_mismatch_min"], number))
            highs.append((values["vout_mismatch_max"], number))
        if len(lows) != expected:
            raise RecordError(f"{len(lows)} samples at {vdd} V, {expected} expected")
        centres = [(low + high) / 2 for (low, _), (high, _) in zip(lows, highs)]
        mean = sum(centres) / len(centres)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in centres) / (len(centres) - 1))
        lowest, highest = min(lows), max(highs)
        outside = sum(1 for (low, _), (high, _) in zip(lows, highs) if low < LOW_LIMIT or high > HIGH_LIMIT)
        rows.append({"vdd": vdd, "samples": len(lows), "mean": mean, "sigma": sigma,
                     "lowest": lowest, "highest": highest, "outside": outside})
    return rows


def mismatch_text(rows, command, commit, corner):
    lines = [f"# Output spread over mismatch at {corner}", "",
             f"- command: `{command}`",
             f"- commit: {commit}",
             f"- view: transistors, {DRAWN}",
             f"- limits: {LOW_LIMIT} to {HIGH_LIMIT} V over 0 to 10 mA (specification, row 1)", "",
             "The centre is the mean of each sample's lowest and highest output over the load sweep.", "",
             "| VIN | samples | mean centre | sigma | lowest output (sample) | highest output (sample) | samples outside |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['vdd']:.1f} V | {row['samples']} | {row['mean']:.4f} V | {row['sigma'] * 1e3:.2f} mV | "
                     f"{row['lowest'][0]:.4f} V ({row['lowest'][1]}) | {row['highest'][0]:.4f} V ({row['highest'][1]}) | {row['outside']} |")
    return "\n".join(lines) + "\n"


def failure_text(title, command, commit, reason):
    return "\n".join([f"# {title}", "", f"- command: `{command}`", f"- commit: {commit}", "",
                      f"FAILED: {reason}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m schtill.records")
    sub = parser.add_subparsers(dest="record", required=True)
    mismatch = sub.add_parser("mismatch", help="summarise a mismatch run of the dc bench")
    mismatch.add_argument("values", help="values.csv of the signoff sim run")
    mismatch.add_argument("--corner", default="tt")
    mismatch.add_argument("--samples", type=int, required=True)
    mismatch.add_argument("--command", required=True)
    mismatch.add_argument("--status", type=int, default=0, help="exit status of the simulation")
    mismatch.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    # Write the record, a failed one too
    print(f"records: reading {args.values}", flush=True)
    commit = commit_label()
    title = f"Output spread over mismatch at {args.corner}"
    try:
        if args.status:
            raise RecordError(f"the simulation exited with status {args.status}")
        rows = summarise(read_samples(args.values, args.corner), args.samples)
        text, status = mismatch_text(rows, args.command, commit, args.corner), 0
    except RecordError as error:
        text, status = failure_text(title, args.command, commit, error), 1
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    print(f"records: wrote {args.out}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
