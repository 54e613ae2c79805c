#!/usr/bin/env python3
"""Layout and timing figures of the control logic from the OpenROAD flow."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs" / "ihp-sg13g2" / "tx_control" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "tx_control" / "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def say(message):
    print(f"flow: {message}", flush=True)


def read(path):
    if not path.is_file():
        raise FlowError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def run_flow(log_path):
    say(f"running ORFS on tx_control, log in {log_path}")
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")],
                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"ORFS failed with exit code {result.returncode} after {minutes:.1f} min")
    say(f"ORFS finished in {minutes:.1f} min")


def route_violations():
    log_path = LOGS / "5_2_route.log"
    text = read(log_path)
    if "Complete detail routing" not in text:
        raise FlowError(f"{log_path.name} does not report the end of detailed routing")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError(f"no violation count in {log_path.name}")
    violations = int(counts[-1])

    # Check the count against the router's own DRC report
    report_path = REPORTS / "5_route_drc.rpt"
    listed = len(re.findall(r"violation type:", read(report_path)))
    if listed != violations:
        raise FlowError(f"{log_path.name} counts {violations} violations, "
                        f"{report_path.name} lists {listed}")
    say(f"read {violations} violations from {log_path.relative_to(ROOT)}")
    return violations


def corner_slacks():
    log_path = LOGS / "6_report.log"
    text = read(log_path)
    slacks = {}
    for corner in CORNERS:
        match = re.search(rf"^Corner: {corner}\n"
                          r"worst slack max (\S+)\n"
                          r"worst slack min (\S+)$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"no {corner} corner slack in {log_path.name}")
        try:
            setup, hold = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise FlowError(f"unreadable {corner} corner slack in {log_path.name}") from None

        # Reject the timer's infinite slack, left where no path is constrained
        if not all(math.isfinite(value) and abs(value) < 1e6 for value in (setup, hold)):
            raise FlowError(f"no constrained path at the {corner} corner in {log_path.name}")
        slacks[corner] = (setup, hold)
        say(f"{corner} corner: setup slack {slacks[corner][0]:.3f} ns, "
            f"hold slack {slacks[corner][1]:.3f} ns, from {log_path.relative_to(ROOT)}")

    # Check the worst setup slack against the flow's final report
    report_path = REPORTS / "6_finish.rpt"
    match = re.search(r"^worst slack max (\S+)$", read(report_path), re.MULTILINE)
    if not match:
        raise FlowError(f"no worst setup slack in {report_path.name}")
    worst = min(setup for setup, _ in slacks.values())
    if abs(float(match.group(1)) - worst) > 0.006:
        raise FlowError(f"{report_path.name} gives setup slack {match.group(1)} ns, "
                        f"the corners give {worst:.3f} ns")
    return slacks


def main():
    # Keep the flow's output out of the figures
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    log_dir = Path(signoff_dir) if signoff_dir else ROOT / "build"
    log_dir.mkdir(parents=True, exist_ok=True)

    # Run the flow and read its reports
    try:
        run_flow(log_dir / "orfs.log")
        violations = route_violations()
        slacks = corner_slacks()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the figures, worst over both corners
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
