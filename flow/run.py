#!/usr/bin/env python3
# ==============================================================================
# run.py  Stock OpenROAD flow and figures for tidal_cal
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
DESIGN = "tidal_cal"
PLATFORM = "sky130hd"
CORES = 2

FIGURES = [
    "drc_violations",
    "antenna_violations",
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
]
SIZE_FIGURES = ["cell_count", "cell_area_um2", "die_area_um2", "utilisation_pct"]

CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        fail(f"{name} is not set")
    return Path(value).resolve()


def run(command, log, cwd, env):
    with open(log, "w") as stream:
        status = subprocess.call(command, cwd=cwd, env=env, stdout=stream,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if status != 0:
        lines = Path(log).read_text(errors="replace").splitlines()
        print("\n".join(lines[-30:]), file=sys.stderr)
        fail(f"{command[0]} exited with {status}, see {log}")


def main():
    run_dir = environment("SIGNOFF_DIR")
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")

    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's abc hangs under a long TMPDIR when TERM is unset.
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work))
    cores = min(CORES, os.cpu_count() or 1)

    # Stock flow
    start = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"),
         f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}"],
        work / "flow.log", work, env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    # Figures at each corner
    lib_dir = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    rules_dir = pdk_root / "sky130A" / "libs.tech" / "openlane"
    report_dir = run_dir / "reports"
    report_dir.mkdir(exist_ok=True)

    figures = {}
    for corner, (lib, rc) in CORNERS.items():
        corner_env = dict(env,
                          TIDAL_CORNER=corner,
                          TIDAL_ODB=str(results / "6_final.odb"),
                          TIDAL_LIB=str(lib_dir / lib),
                          TIDAL_RCX_RULES=str(rules_dir / f"rules.openrcx.sky130A.{rc}.calibre"),
                          TIDAL_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"),
                          TIDAL_REPORT_DIR=str(report_dir),
                          TIDAL_PHYSICAL="1" if corner == "slow" else "0")
        log = report_dir / f"report_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-threads", str(cores), "-exit",
             str(FLOW_DIR / "report.tcl")], log, report_dir, corner_env)

        for line in log.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"figure (\w+) = (\S+)", line.strip())
            if match:
                name, value = match.groups()
                if name in figures:
                    fail(f"{name} was reported twice")
                try:
                    float(value)
                except ValueError:
                    fail(f"{name} is not a number: {value}")
                figures[name] = value

    wall = time.monotonic() - start
    children = os.times()
    cpu = children.children_user + children.children_system

    missing = [name for name in FIGURES + SIZE_FIGURES if name not in figures]
    if missing:
        fail("no figure for " + ", ".join(missing))

    for name in FIGURES + SIZE_FIGURES:
        print(f"{name} = {figures[name]}")
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU (user+sys)", file=sys.stderr)


if __name__ == "__main__":
    main()
