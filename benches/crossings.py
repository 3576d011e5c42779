import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/crossings.toml"
OUT = Path("build/crossings")
CROSSINGS = ["cross_slow_cold_hv", "cross_fast_hot_lv", "cross_ss_bcs", "cross_ff_wcs"]
PARALLEL = 3

# MAIN FIGURES OF EACH BENCH
FIGURES = {
    "current": ["active_ua", "powerdown_ua"],
    "ota_loop": ["dm_phase_margin_deg", "cm_phase_margin_deg"],
    "bias_startup": ["settle_us", "restart_us", "rppd_exponent", "i_total_ua"],
    "frontend_mismatch": ["rotation_error_pct", "state_error_pct", "dvbe_mv"],
    "sc1_packet": ["packet_ratio_error_pct", "packet_dvbe_spread_pct", "settle_error_pct", "ota1_current_ua"],
    "comparator": ["delay_ns", "resolve_mv", "wrong_decisions", "i_cmp_ua"],
    "clockgen": ["nonoverlap_ns", "delayed_ns", "i_clockgen_ua"],
    "levelup": ["delay_rise_ns", "delay_fall_ns", "swing_fraction", "i_static_na", "set_out_fraction", "drop_settle_us"],
}

# The longest runs start first, so that three at once finish close together.
RUNS = [("current", "vddd_off")] + [(bench, corner) for bench in FIGURES if bench != "current" for corner in CROSSINGS]

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")
ROW_LINE = re.compile(r"^row (\S+), (met|missed|not measured)?")


def read_figures(folder):
    figures = {}
    for log in sorted(folder.glob("spec/*/*/run.log")) + sorted(folder.glob("spec/*/*/post.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def simulate(bench, corner):
    name = f"{bench}.{corner}"
    log = OUT / f"{name}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(OUT / name)]
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives the CPU time of signoff and every ngspice it waited for.
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)

    rows = {}
    for line in log.read_text(errors="replace").splitlines():
        match = ROW_LINE.match(line)
        if match:
            rows[match.group(1)] = match.group(2) or "unread"

    # signoff sim also exits with 1 when a row is missed, which is a result and not a failed run.
    # A run that it voids may still have printed figures, and those are not shown.
    accepted = process.returncode == 0 or (process.returncode == 1 and "missed" in rows.values())
    found = read_figures(OUT / name) if accepted else {}
    figures = {key: found.get(key, math.nan) for key in FIGURES[bench]}
    missing = [key for key, value in figures.items() if not math.isfinite(value)]

    problems = []
    if not accepted:
        problems.append(f"signoff sim exited with {process.returncode}")
    if missing:
        problems.append("no " + ", ".join(missing))
    problems += [f"row {row} {verdict}" for row, verdict in rows.items() if verdict not in ("met", "missed")]

    if problems:
        status_word = "FAILED"
    elif "missed" in rows.values():
        status_word = "missed"
    else:
        status_word = "ran"
    return {
        "bench": bench,
        "corner": corner,
        "status": status_word,
        "cpu_s": usage.ru_utime + usage.ru_stime,
        "figures": figures,
        "rows": rows,
        "problems": problems,
        "log": str(log),
    }


def number(value):
    if not math.isfinite(value):
        return "none"
    return f"{value:.4g}"


def main():
    OUT.mkdir(parents=True, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(simulate, bench, corner) for bench, corner in RUNS]
        results = []
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results.append(result)
            print(f"{result['bench']} at {result['corner']}: {result['status']}, {result['cpu_s']:.0f} CPU-s", flush=True)

    # TABLE
    order = {run: index for index, run in enumerate(RUNS)}
    results.sort(key=lambda result: order[(result["bench"], result["corner"])])
    print()
    print(f"{'bench':<18} {'corner':<19} {'status':<7} {'CPU-s':>6}  figures and rows")
    for result in results:
        figures = " ".join(f"{key}={number(value)}" for key, value in result["figures"].items())
        rows = " ".join(f"{row}:{verdict}" for row, verdict in result["rows"].items())
        print(f"{result['bench']:<18} {result['corner']:<19} {result['status']:<7} {result['cpu_s']:>6.0f}  {figures} {rows}".rstrip())

    total = sum(result["cpu_s"] for result in results)
    print(f"\n{len(results)} runs, {total / 60:.1f} CPU-min; logs in {OUT}/")

    failed = [result for result in results if result["status"] == "FAILED"]
    missed = [result for result in results if result["status"] == "missed"]
    for result in failed:
        print(f"did not give its figures: {result['bench']} at {result['corner']}, {'; '.join(result['problems'])}; see {result['log']}")
    for result in missed:
        rows = ", ".join(row for row, verdict in result["rows"].items() if verdict == "missed")
        print(f"missed: {result['bench']} at {result['corner']}, {rows}; see {result['log']}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
