# ---------------------------------------------------------------------------
# flow.py  chsel through the stock OpenROAD flow
# ---------------------------------------------------------------------------
"""python3 -m maepix.flow

A command bench of the sign-off tool. Runs OpenROAD-flow-scripts on chsel
with flow/config.mk in $SIGNOFF_DIR/orfs and prints the figures of its
final reports."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "chsel"
CORNERS = ("slow", "fast")
TIME_LIMIT_S = 780


class FlowError(Exception):
    """A flow run or a report that cannot be judged."""


# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------

def last_count(text, pattern, what):
    """The integer of the last match of pattern, which holds one group."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} in the report")
    return int(found[-1])


def route_violations(route_log):
    """DRC violations after the detailed router's last iteration."""
    return last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                      "detailed-route violation count")


def antenna_violations(route_log):
    """Nets that break the antenna rule at the route stage's last check."""
    return last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                      "antenna check")


def electrical_violations(finish_report):
    """Max slew, max capacitance and max fanout violations of the final report."""
    total = 0
    for kind in ("slew", "cap", "fanout"):
        total += last_count(finish_report, rf"^max {kind} violation count (\d+)\s*$",
                            f"max {kind} violation count")
    return total


def corner_slacks(report):
    """{corner: {check: worst slack in ns}} from 6_corner_slack.rpt, where each
    'corner NAME setup|hold' line heads a slack table of path groups."""
    slacks = {}
    section = None
    for line in report.splitlines():
        words = line.split()
        if not words or set(line.strip()) <= {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in ("setup", "hold"):
                raise FlowError(f"unreadable section line: {line!r}")
            section = slacks.setdefault(words[1], {}).setdefault(words[2], [])
            continue
        if words == ["Group", "Slack"]:
            continue
        if section is None or len(words) != 2:
            raise FlowError(f"unreadable slack line: {line!r}")
        try:
            section.append(float(words[1]))
        except ValueError:
            raise FlowError(f"unreadable slack line: {line!r}") from None
    worst = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            values = slacks.get(corner, {}).get(check)
            if not values:
                raise FlowError(f"no {check} slack at the {corner} corner")
            worst.setdefault(corner, {})[check] = min(values)
    return worst


def corner_power(finish_report):
    """{corner: total power in W} from the report_power tables of the final
    report, one after each 'Corner: NAME' line."""
    power = {}
    corner = None
    for line in finish_report.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "Corner:":
            corner = words[1]
        elif corner and words and words[0] == "Total":
            try:
                power[corner] = float(words[4])
            except (IndexError, ValueError):
                raise FlowError(f"unreadable power line: {line!r}") from None
            corner = None
    for corner in CORNERS:
        if corner not in power:
            raise FlowError(f"no power table for the {corner} corner")
    return power


def worst_slack(slacks, corner):
    """Worse of setup and hold slack at corner, in ns."""
    return min(slacks[corner].values())


def highest_power(power):
    """(corner, watts) of the corner that draws most."""
    if not power:
        raise FlowError("no power figures")
    corner = max(power, key=power.get)
    return corner, power[corner]


# ---------------------------------------------------------------------------
# Flow run
# ---------------------------------------------------------------------------

def run_flow(work):
    """Run the flow up to its final report in work. Returns the folders of
    its logs and reports."""
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    makefile = flow_home / "Makefile"
    if not makefile.exists():
        raise FlowError(f"{makefile} is missing")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    # The final report, not the GDS, ends the run, so the KLayout merge is left out.
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}",
               f"FLOW_HOME={flow_home}", f"WORK_HOME={work}", str(logs / "6_report.log")]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {TIME_LIMIT_S} s") from None
    seconds = time.monotonic() - start
    if done.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {work}/flow.log")
    print(f"flow: synthesis to final report in {seconds:.0f} s", file=sys.stderr)
    return logs, reports


def read(path):
    if not path.exists():
        raise FlowError(f"{path.name} is missing")
    return path.read_text()


def figures(logs, reports):
    """The bench's figures from the flow's logs and reports. violations adds
    the detailed router's last DRC count, the nets that break the antenna
    rule and the max slew, capacitance and fanout violations; each slack is
    the worst of setup and hold at its corner; power_uw is the total power
    at 1 MHz at whichever corner gives more."""
    route_log = read(logs / "5_2_route.log")
    finish = read(reports / "6_finish.rpt")
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    drc = route_violations(route_log)
    antenna = antenna_violations(route_log)
    electrical = electrical_violations(finish)
    corner, watts = highest_power(corner_power(finish))

    print(f"flow: {drc} DRC, {antenna} antenna, {electrical} slew, cap or fanout violations",
          file=sys.stderr)
    for name in CORNERS:
        print(f"flow: {name} setup {slacks[name]['setup']:.4f} ns, hold {slacks[name]['hold']:.4f} ns",
              file=sys.stderr)
    print(f"flow: power_uw at the {corner} corner", file=sys.stderr)
    return {
        "violations": drc + antenna + electrical,
        "slack_slow_ns": worst_slack(slacks, "slow"),
        "slack_fast_ns": worst_slack(slacks, "fast"),
        "power_uw": watts * 1e6,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m maepix.flow", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow failed: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found = figures(*run_flow(Path(folder).resolve() / "orfs"))
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
