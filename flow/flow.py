import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK_HOME = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "ldo_trim"
VARIANT = "base"

# slow Liberty for setup, fast for hold, one per session
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "max"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "min"),
}

# typical Liberty for the logic's power, beside the quiescent current at tt
POWER_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
POWER_VDD = 1.2

# hang guard for the whole flow
FLOW_TIMEOUT = 3600


class ReportError(Exception):
    pass


def stage_dir(kind):
    return WORK_HOME / kind / PLATFORM / DESIGN / VARIANT


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# SLACK REPORT
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def worst_slack(path):
    slacks = []
    paths = 0
    for line in read_report(path).splitlines():
        if line.startswith("Startpoint:"):
            paths += 1
        if "slack" in line:
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"{path}: unparsed slack line: {line.strip()}")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"{path}: slack sign and verdict disagree: {line.strip()}")
            slacks.append(slack)
    if not slacks:
        raise ReportError(f"{path}: no slack found")
    if paths != len(slacks):
        raise ReportError(f"{path}: {paths} paths but {len(slacks)} slacks")
    return min(slacks)


# PARASITIC ANNOTATION
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers of a net\.$")


def unannotated_drivers(path):
    counts = [int(match.group(1)) for line in read_report(path).splitlines()
              if (match := UNANNOTATED.match(line.strip()))]
    if len(counts) != 1:
        raise ReportError(f"{path}: expected one count of unannotated drivers, found {len(counts)}")
    return counts[0]


# ROUTE DRC REPORT
VIOLATION_LINE = re.compile(r"^violation type: \S.*$")
DETAIL_LINE = re.compile(r"^\s+(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)$")


def route_violations(path):
    count = 0
    for line in read_report(path).splitlines():
        if not line.strip():
            continue
        if VIOLATION_LINE.match(line):
            count += 1
        elif not (count and DETAIL_LINE.match(line)):
            raise ReportError(f"{path}: unparsed line: {line.strip()}")
    return count


# DETAILED ROUTING LOG
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")


def route_log_counts(path):
    router = []
    antenna = []
    for line in read_report(path).splitlines():
        if match := ROUTER_COUNT.match(line.strip()):
            router.append(int(match.group(1)))
        if match := ANTENNA_COUNT.match(line.strip()):
            antenna.append(int(match.group(1)))
    if not router or not antenna:
        raise ReportError(f"{path}: no final router or antenna count")
    # the last of each is the router's final iteration and the check after the antenna repair
    return router[-1], antenna[-1]


# KLAYOUT DRC REPORT
def klayout_violations(path):
    try:
        root = ElementTree.fromstring(read_report(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError(f"{path}: report database without categories or items")
    return len(root.findall("items/item"))


# POWER REPORT
POWER_NUMBER = r"(-?\d+(?:\.\d+)?(?:e[-+]\d+)?)"
POWER_ROW = re.compile(rf"^(\w+)\s+{POWER_NUMBER}\s+{POWER_NUMBER}\s+{POWER_NUMBER}\s+{POWER_NUMBER}"
                       r"\s+-?\d+(?:\.\d+)?%$")
POWER_HEADER = (re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$"),
                re.compile(r"^Power\s+Power\s+Power\s+Power \(Watts\)$"))
POWER_SHARES = re.compile(r"^(\d+(?:\.\d+)?%\s*){3}$")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


def logic_power(path):
    """Total power in watts from OpenSTA's report_power, checked against its own columns."""
    lines = [line.strip() for line in read_report(path).splitlines() if line.strip()]
    if len(lines) < 2 or not all(pattern.match(line) for pattern, line in zip(POWER_HEADER, lines)):
        raise ReportError(f"{path}: no report_power header in watts")
    rows = {}
    for line in lines[2:]:
        if set(line) == {"-"} or POWER_SHARES.match(line):
            continue
        match = POWER_ROW.match(line)
        if not match or match.group(1) in rows:
            raise ReportError(f"{path}: unparsed line: {line}")
        rows[match.group(1)] = [float(value) for value in match.groups()[1:]]
    if set(rows) != set(POWER_GROUPS) | {"Total"}:
        raise ReportError(f"{path}: groups {sorted(rows)}, expected {sorted(POWER_GROUPS)} and Total")
    for name, (internal, switching, leakage, total) in rows.items():
        if abs(internal + switching + leakage - total) > 1e-4 * abs(total) + 1e-15:
            raise ReportError(f"{path}: {name} components do not add up to its total")
    for column in range(4):
        groups = sum(rows[name][column] for name in POWER_GROUPS)
        if abs(groups - rows["Total"][column]) > 1e-4 * abs(rows["Total"][column]) + 1e-15:
            raise ReportError(f"{path}: the groups do not add up to the total")
    total = rows["Total"][3]
    if total <= 0:
        raise ReportError(f"{path}: total power {total} W")
    return total


def logic_figures(path, vdd=POWER_VDD):
    """The logic's power in uW and its supply current in uA."""
    power = logic_power(path)
    return power * 1e6, power / vdd * 1e6


# FLOW
def flow_environment():
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    # Yosys's abc hangs with a long TMPDIR
    env["TMPDIR"] = "/tmp"
    # KLayout and Yosys keep settings and history under HOME, which must stay inside the build
    env["HOME"] = str(WORK_HOME / "home")
    (WORK_HOME / "home").mkdir(parents=True, exist_ok=True)
    for name in ("XDG_CONFIG_HOME", "XDG_CACHE_HOME", "XDG_STATE_HOME", "XDG_DATA_HOME"):
        env.pop(name, None)
    return env


def run_tool(command, env, log, cwd, timeout):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                timeout=timeout)
    if result.returncode:
        sys.stderr.write("".join(Path(log).read_text().splitlines(True)[-40:]))
        raise RuntimeError(f"{command[0]} failed with exit code {result.returncode} (log {log})")


def run_flow(env):
    for kind in ("logs", "objects", "reports", "results", "timing", "drc", "home"):
        shutil.rmtree(WORK_HOME / kind, ignore_errors=True)
    (WORK_HOME / "home").mkdir(parents=True)
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={WORK_HOME}", f"FLOW_VARIANT={VARIANT}", "finish"]
    run_tool(command, env, WORK_HOME / "make_finish.log", WORK_HOME, FLOW_TIMEOUT)


# KLAYOUT DRC
# The platform's own deck, with its global density rules off: they judge Activ, GatPoly and
# metal density over the whole die, which the chip's fill sets, and the flow fills metal only.
def run_drc(env):
    out = WORK_HOME / "drc"
    out.mkdir(parents=True, exist_ok=True)
    gds = stage_dir("results") / "6_final.gds"
    if not gds.is_file():
        raise ReportError(f"missing {gds}")
    report = out / f"{DESIGN}.lyrdb"
    deck = f"{env['FLOW_HOME']}/platforms/{PLATFORM}/drc/sg13g2_minimal.lydrc"
    command = ["klayout", "-b", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
               "-rd", "densityRules=false", "-r", deck]
    run_tool(command, env, out / "drc.log", out, 600)
    return report


# OPENSTA SESSIONS
# Each session loads the routed netlist, the SDC and the flow's extraction against one
# Liberty (flow/design.tcl), then runs its own script.
def sta_session(env, liberty, script, out, log, **outputs):
    results = stage_dir("results")
    session = dict(env,
                   DESIGN_LIBERTY=f"{env['FLOW_HOME']}/platforms/{PLATFORM}/lib/{liberty}",
                   DESIGN_NETLIST=str(results / "6_final.v"),
                   DESIGN_SPEF=str(results / "6_final.spef"),
                   DESIGN_SDC=str(FLOW_DIR / "ldo_trim.sdc"),
                   **outputs)
    for name in ("DESIGN_LIBERTY", "DESIGN_NETLIST", "DESIGN_SPEF"):
        if not Path(session[name]).is_file():
            raise ReportError(f"missing {session[name]}")
    command = ["sta", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / script)]
    run_tool(command, session, out / log, out, 600)
    return session


# TIMING
def time_corner(env, corner):
    liberty, delay = CORNERS[corner]
    out = WORK_HOME / "timing"
    out.mkdir(parents=True, exist_ok=True)
    session = sta_session(env, liberty, "timing.tcl", out, f"{corner}.log",
                          TIMING_DELAY=delay,
                          TIMING_REPORT=str(out / f"{corner}_checks.rpt"),
                          TIMING_ANNOTATION=str(out / f"{corner}_annotation.rpt"))
    if unannotated_drivers(session["TIMING_ANNOTATION"]):
        raise ReportError(f"{corner}: nets without parasitics, see {session['TIMING_ANNOTATION']}")
    return worst_slack(session["TIMING_REPORT"])


# POWER
# Typical Liberty and the nominal extraction, with the activity of the state after READY
# (flow/power.tcl).
def power_after_search(env):
    out = WORK_HOME / "power"
    out.mkdir(parents=True, exist_ok=True)
    report = out / "power.rpt"
    report.unlink(missing_ok=True)
    sta_session(env, POWER_LIBERTY, "power.tcl", out, "power.log", POWER_REPORT=str(report))
    return logic_figures(report)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-flow", action="store_true", help="check the last flow run again")
    args = parser.parse_args()

    env = flow_environment()
    try:
        if not args.no_flow:
            run_flow(env)
        setup = time_corner(env, "slow")
        hold = time_corner(env, "fast")

        # VIOLATIONS
        # detailed routing (5_route_drc.rpt, its count matched against the router's last
        # iteration in 5_2_route.log), net antenna violations of the check after detailed
        # routing (5_2_route.log), and the platform deck's items on 6_final.gds
        routed = route_violations(stage_dir("reports") / "5_route_drc.rpt")
        router, antenna = route_log_counts(stage_dir("logs") / "5_2_route.log")
        if routed != router:
            raise ReportError(f"5_route_drc.rpt lists {routed} violations, the router's log {router}")
        violations = routed + antenna + klayout_violations(run_drc(env))
        power_uw, current_ua = power_after_search(env)
    except (ReportError, RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    print(f"logic_power_uw = {power_uw:.3f}")
    print(f"logic_current_ua = {current_ua:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
