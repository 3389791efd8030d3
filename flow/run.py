#!/usr/bin/env python3
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "nowtap_ctrl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 15
SESSION_MINUTES = 5
TOOLS = ("make", "yosys", "openroad", "klayout")
TIME_UNITS = {"1ns": 1.0, "1ps": 1e-3, "1fs": 1e-6, "1us": 1e3}


class FlowError(Exception):
    pass


# REPORT PARSING

def parse_time_unit(text):
    match = re.search(r"^\s*time\s+(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError("no time unit in the timing report")
    if match.group(1) not in TIME_UNITS:
        raise FlowError(f"unknown time unit {match.group(1)!r} in the timing report")
    return TIME_UNITS[match.group(1)]


def parse_slacks(text):
    scale = parse_time_unit(text)
    slacks = {}
    for check, key in (("setup", "max"), ("hold", "min")):
        lines = re.findall(rf"^\s*worst slack {key}\s+(.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"expected one 'worst slack {key}' line, found {len(lines)}")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"unreadable {check} slack {lines[0]!r}") from None
        if abs(value) >= 1e20 or value != value:
            raise FlowError(f"{check} slack {lines[0]} means no constrained path")
        slacks[check] = value * scale
    return slacks


def parse_constrained(text):
    """check_setup must find every register clocked and every endpoint constrained."""
    if "check_setup done" not in text:
        raise FlowError("check_setup did not finish")
    problems = re.findall(r"^Warning: (There (?:is|are) \d+ .*)$", text, re.MULTILINE)
    if problems:
        raise FlowError("timing setup: " + "; ".join(problems))


def parse_quiet(text, session):
    """A session that warns (a name that matches nothing, a missing view) is not trusted."""
    warnings = re.findall(r"^(?:\[(?:WARNING|ERROR) .*|Warning: .*|Error: .*)$", text, re.MULTILINE)
    if warnings:
        raise FlowError(f"{session}: " + "; ".join(warnings[:5]))


def corner_slacks(text, corner):
    """Setup and hold slack of one corner's session, which must be clean and fully constrained."""
    parse_constrained(text)
    parse_quiet(text, f"{corner} timing")
    return parse_slacks(text)


def worst_slack(corners):
    """Worst of setup and hold over the corners, with the corner and check that set it."""
    if not corners:
        raise FlowError("no corner was timed")
    return min((slack, corner, check)
               for corner, slacks in corners.items()
               for check, slack in slacks.items())


def parse_drc(text):
    """Violations in the detailed router's final DRC report, three lines each."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError("the DRC report ends inside a violation")
    for index in range(0, len(lines), 3):
        kind, sources, box = lines[index:index + 3]
        if not (kind.startswith("violation type:") and sources.startswith("srcs:")
                and re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", box)):
            raise FlowError(f"unparsed violation in the DRC report: {kind!r}")
    return len(lines) // 3


def parse_route_log(text):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts or "Complete detail routing" not in text:
        raise FlowError("the detailed routing log has no final violation count")
    return int(counts[-1])


def parse_antennas(text):
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("no check_antennas summary in the checks log")
    if int(pins[0]) and not int(nets[0]):
        raise FlowError("check_antennas gives pin violations on no net")
    return int(nets[0])


def parse_unrouted(text):
    """Signal nets with two pins or more and no wire, and the router's own verdict."""
    counts = re.findall(r"^unrouted nets (\d+)$", text, re.MULTILINE)
    verdicts = re.findall(r"^design routed ([01])$", text, re.MULTILINE)
    if len(counts) != 1 or len(verdicts) != 1:
        raise FlowError("no unrouted-net count in the checks log")
    count = int(counts[0])
    if (count == 0) != (verdicts[0] == "1"):
        raise FlowError(f"{count} unrouted nets, but design_is_routed gives {verdicts[0]}")
    return count


def violation_parts(drc_report, route_log, checks):
    """Routing DRC, antenna and unrouted-net counts of the routed design."""
    parse_quiet(checks, "routing checks")
    route_drc = parse_drc(drc_report)
    if parse_route_log(route_log) != route_drc:
        raise FlowError("the detailed router's log and DRC report disagree")
    return {
        "route_drc": route_drc,
        "antenna_nets": parse_antennas(checks),
        "unrouted_nets": parse_unrouted(checks),
    }


# RUNS

def run(command, log, minutes, env=None, cwd=None):
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} stopped after {minutes} minutes, see {log}") from None
    if status != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{' '.join(map(str, command[:2]))} exited with {status}, see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def openroad(script, log, env):
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, SESSION_MINUTES, env)


def source_name():
    described = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                               capture_output=True, text=True)
    if described.returncode != 0:
        return "a tree outside git"
    name = described.stdout.strip()
    if name.endswith("-dirty"):
        return f"commit {name[:-6]} with local changes"
    return f"commit {name}"


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("missing tools: " + " ".join(missing))
    flow_home = Path(os.environ.get("FLOW_HOME", "")).resolve()
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow scripts")
    platform = flow_home / "platforms" / PLATFORM

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(work), TMPDIR="/tmp")
    (work / "source.txt").write_text(source_name() + "\n")

    # STOCK FLOW
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}"],
        work / "flow.log", FLOW_MINUTES, env, cwd=work)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError("the detailed router left no DRC report")

    # TIMING, ONE CORNER A SESSION
    session = dict(env, RESULTS=str(results), SDC=str(FLOW / "constraint.sdc"))
    corners = {}
    for corner, liberty in LIBERTY.items():
        text = openroad(FLOW / "timing.tcl", work / f"timing_{corner}.log",
                        dict(session, LIBERTY=str(platform / "lib" / liberty)))
        corners[corner] = corner_slacks(text, corner)

    # ROUTING CHECKS
    checks = openroad(FLOW / "checks.tcl", work / "checks.log", session)
    route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError("the flow left no detailed routing log")
    parts = violation_parts(drc_report.read_text(), route_log.read_text(errors="replace"), checks)

    for corner, slacks in corners.items():
        for check, slack in slacks.items():
            print(f"{check}_slack_{corner}_ns = {slack:.4f}")
    slack, corner, check = worst_slack(corners)
    print(f"worst_slack_ns = {slack:.4f}")
    print(f"# worst slack: {check} at the {corner} corner")
    for name, count in parts.items():
        print(f"{name} = {count}")
    print(f"violations = {sum(parts.values())}")


if __name__ == "__main__":
    try:
        main()
        status = 0
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        status = 1
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    sys.exit(status)
