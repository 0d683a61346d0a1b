# ----------------------------------------------------------------------------
# crossings.py    Bench figures at the crossed corners, as a document
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import threading
from pathlib import Path

from .datasheet import run_sources
from .measure import MeasureError

CONFIG = "verification/crossings.toml"
DOCUMENT = Path("doc/verification.rst")
RUNS = Path("build/signoff/crossings")

CORNERS = {
    "ss_hv_cold":     ("ss", 1.32, -40, "wcs", "wcs", "wcs"),
    "ss_lv_hot":      ("ss", 1.08, 85, "wcs", "wcs", "wcs"),
    "ff_lv_hot":      ("ff", 1.08, 85, "bcs", "bcs", "bcs"),
    "ff_hv_cold":     ("ff", 1.32, -40, "bcs", "bcs", "bcs"),
    "ss_lv_cold_bcs": ("ss", 1.08, -40, "bcs", "bcs", "wcs"),
    "ff_hv_hot_wcs":  ("ff", 1.32, 85, "wcs", "wcs", "bcs"),
}
BENCHES = ["startup", "fe_tran", "int1_ac", "int2_ac", "cmp", "ctrl", "pd", "wake"]
TOP_CORNERS = ["ff_lv_hot", "ss_lv_hot"]
WORKERS = 4

# Units of the figures
# A figure's name ends in its unit, except for the .meas results of the
# benches and the ratios and counts named here.
SUFFIX_UNITS = {
    "uv":  "uV",
    "mv":  "mV",
    "v":   "V",
    "ua":  "uA",
    "uw":  "uW",
    "us":  "us",
    "ns":  "ns",
    "s":   "s",
    "mhz": "MHz",
    "db":  "dB",
    "deg": "deg",
}
NAMED_UNITS = {
    "ugf":                 "Hz",
    "pm":                  "deg",
    "tdec":                "s",
    "dsample":             "V",
    "dnsample":            "V",
    "lps":                 "V",
    "lns":                 "V",
    "ivdd":                "A",
    "ivddd":               "A",
    "hr":                  "s",
    "hf":                  "s",
    "gr":                  "s",
    "gf":                  "s",
    "tp":                  "s",
    "tp1r":                "s",
    "tp1f":                "s",
    "tc1r":                "s",
    "tc1f":                "s",
    "tc1nr":               "s",
    "tc1nf":               "s",
    "tgr":                 "s",
    "tgf":                 "s",
    "tsr":                 "s",
    "tsf":                 "s",
    "v0":                  "V",
    "v1":                  "V",
    "v2":                  "V",
    "overlap_max":         "V",
    "dq_pd":               "V",
    "p1_pd":               "V",
    "strobe_pd":           "V",
    "density":             "ratio",
    "mu_ref":              "ratio",
    "density_error":       "ratio",
    "reset_headroom_int1": "ratio",
    "reset_headroom_int2": "ratio",
    "wrong":               "count",
    "decode_errors":       "count",
    "p1_rises":            "count",
    "repeats":             "count",
}


def unit_of(name):
    """Unit of a figure from its name; a name with no known unit is an error."""
    if name in NAMED_UNITS:
        return NAMED_UNITS[name]
    suffix = name.rsplit("_", 1)[-1].lower() if "_" in name else ""
    if suffix in SUFFIX_UNITS:
        return SUFFIX_UNITS[suffix]
    raise MeasureError(f"figure {name} has no known unit")


def revision(folder="."):
    """git describe of HEAD, marked when the tree differs from it."""
    def git(*args):
        try:
            done = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, text=True)
        except OSError as error:
            raise MeasureError(f"cannot run git: {error}") from None
        if done.returncode != 0:
            raise MeasureError(f"git {args[0]} failed in {folder}: {done.stderr.strip()}")
        return done.stdout.strip()

    described = git("describe", "--tags", "--always", "--abbrev=7")
    if not described:
        raise MeasureError(f"git describe gave no revision in {folder}")
    return described + (" with uncommitted changes" if git("status", "--porcelain") else "")


LOG_FIGURE = re.compile(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)(?:\s|$)")


def log_figures(text):
    """Every 'name = value' line of a run log, a name printed more than once as 'least..greatest'."""
    found = {}
    for name, value in LOG_FIGURE.findall(text):
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            raise MeasureError(f"cannot read {name} = {value} in the run log") from None
    return {name: values[0] if min(values) == max(values) else f"{min(values):.5g}..{max(values):.5g}"
            for name, values in found.items()}


def parse_figures(output, bench, corner, log=None):
    """Figures of one `signoff sim` run, from its line 'BENCH CORNER: name=value, ...'.

    signoff cuts a long line at 'and N more', so the rest is read from the
    run's own log.
    """
    lines = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", output)
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} figure lines for {bench} at {corner}; one is expected")
    items = lines[0].split(", ")
    cut = re.fullmatch(r"(.*) and (\d+) more", items[-1].strip())
    if cut:
        if log is None:
            raise MeasureError(f"the figure line of {bench} at {corner} is cut and its run log is missing")
        items[-1] = cut[1]
        rest = log_figures(log)
        shown = [item.split("=", 1)[0].strip() for item in items]
        extra = [name for name in rest if name not in shown]
        if len(extra) < int(cut[2]):
            raise MeasureError(f"the run log of {bench} at {corner} holds {len(extra)} of the {cut[2]} figures cut")
    figures = {}
    for item in items:
        match = re.fullmatch(r"(\w+)=(\S+)", item.strip())
        if not match:
            raise MeasureError(f"cannot read {item!r} for {bench} at {corner}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            figures[match[1]] = match[2]
    if cut:
        figures |= {name: rest[name] for name in extra}
    return figures


def simulate(bench, corner):
    """Figures of one run and the netlist that it simulated, or the reason that it gave none."""
    out = RUNS / bench
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                          capture_output=True, text=True)
    logs = [out / "spec" / bench / corner / name for name in ("run.log", "command.log")]
    log = next((path.read_text(errors="replace") for path in logs if path.exists()), None)
    figures, failure = outcome(done.stdout + done.stderr, bench, corner, log)
    try:
        netlist = run_sources(out / "spec", [bench])[bench]
    except MeasureError as error:
        netlist = None
        failure = failure or f"netlist unknown: {error}"
    return figures, failure, netlist


def outcome(output, bench, corner, log=None):
    """Figures, or the run's own line (or last line) as the reason that it gave none."""
    try:
        return parse_figures(output, bench, corner, log), None
    except MeasureError:
        own = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", output)
        lines = own or [line for line in output.splitlines() if line.strip()][-1:] or ["no output"]
        return {}, lines[0].strip()[:240]


def from_log(text):
    """Revision, results and netlists again from the lines that a whole run printed."""
    revisions = re.findall(r"(?m)^revision: (.+)$", text)
    if len(revisions) != 1:
        raise MeasureError(f"{len(revisions)} revision lines in the log; one is expected")
    results = {}
    for bench, corner in re.findall(r"(?m)^(\w+) (\w+): ", text):
        if (bench, corner) in results or bench not in BENCHES + ["top"] or corner not in CORNERS:
            continue
        results[(bench, corner)] = outcome(text, bench, corner)
    netlists = {(bench, corner): netlist.strip()
                for bench, corner, netlist in re.findall(r"(?m)^(\w+) (\w+) netlist: (.+)$", text)}
    return revisions[0].strip(), results, netlists


def worker(tasks, running, lock, results, netlists):
    """Takes the next task whose bench is not running, since runs of one bench share a folder."""
    while True:
        with lock:
            task = next((task for task in tasks if task[0] not in running), None)
            if task is None and not tasks:
                return
            if task is not None:
                tasks.remove(task)
                running.add(task[0])
        if task is None:
            threading.Event().wait(5)
            continue
        bench, corner = task
        figures, failure, netlist = simulate(bench, corner)
        results[task] = figures, failure
        with lock:
            running.discard(bench)
        print(f"{bench} {corner}: {failure or ', '.join(f'{k}={v}' for k, v in figures.items())}", flush=True)
        if netlist:
            netlists[task] = netlist
            print(f"{bench} {corner} netlist: {netlist}", flush=True)


def cell(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def table(rows, header):
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def netlist_text(bench, corners, netlists):
    """The netlist of a bench's runs, with the corners of each where they differ."""
    found = {}
    for corner in corners:
        if (bench, corner) in netlists:
            found.setdefault(netlists[(bench, corner)], []).append(corner)
    if not found:
        return "netlist unknown"
    if len(found) == 1:
        return next(iter(found))
    return "; ".join(f"{netlist} at {', '.join(where)}" for netlist, where in found.items())


def document(results, revision, netlists):
    out = [
        ".. Generated by `make crossings` (python3 -m olats.crossings) from",
        "   verification/crossings.toml. Do not edit by hand.",
        "",
        "====================",
        "OLATS verification",
        "====================",
        "",
        "The macro is simulated at crossed corners beyond the three corners of the",
        "specification. Every figure below comes from one `signoff sim",
        "verification/crossings.toml BENCH --corner CORNER` run of the bench and",
        "corner that its table and column name. A bench that instantiates the first",
        "integrator simulates its extracted layout (capacitance only), and the other",
        "blocks are schematics with estimated wire loads. Each bench names the",
        "netlist that its runs simulated. CI does not run these corners.",
        "",
        f"The runs were made at revision {revision}.",
        "",
        "1. Corners",
        "==========",
        "",
        "The crossed corners are set as follows. vddd equals vdd in each.",
        "",
        table([[name, *map(str, values)] for name, values in CORNERS.items()],
              ["Corner", "MOS", "vdd (V)", "Temp (C)", "Res", "Cap", "HBT"]),
        "",
        "2. Results",
        "==========",
        "",
    ]
    number = 0
    for bench in BENCHES + ["top"]:
        corners = TOP_CORNERS if bench == "top" else list(CORNERS)
        names = []
        for corner in corners:
            for name in results.get((bench, corner), ({}, None))[0]:
                if name not in names:
                    names.append(name)
        number += 1
        title = f"2.{number} Bench {bench}"
        out += [title, "-" * len(title), "",
                f"Bench {bench} ({netlist_text(bench, corners, netlists)}) gives these figures at the",
                "crossed corners.", ""]
        rows = []
        for name in names:
            rows.append([name, unit_of(name)]
                        + [cell(results.get((bench, corner), ({}, None))[0].get(name, "none")) for corner in corners])
        rows.append(["run", ""] + ["failed" if results.get((bench, corner), ({}, "not run"))[1] else "complete"
                                   for corner in corners])
        out += [table(rows, ["Figure", "Unit"] + corners), ""]
    failures = [(bench, corner, failure) for (bench, corner), (figures, failure) in results.items() if failure]
    out += ["3. Runs without figures", "=======================", ""]
    if failures:
        out += ["These runs gave no figures:", ""]
        out += [f"- {bench} at {corner}: {failure}" for bench, corner, failure in failures]
    else:
        out += ["Every run gave its figures."]
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--from-log":
        revision_text, results, netlists = from_log(Path(sys.argv[2]).read_text())
        DOCUMENT.write_text(document(results, revision_text, netlists))
        print(f"wrote {DOCUMENT}")
        return 0

    # The revision is taken before the runs, because the document that they
    # write leaves the tree changed.
    revision_text = revision()
    print(f"revision: {revision_text}", flush=True)
    results, netlists = {}, {}
    tasks = [("top", corner) for corner in TOP_CORNERS] + [(bench, corner) for bench in BENCHES for corner in CORNERS]
    running, lock = set(), threading.Lock()
    threads = [threading.Thread(target=worker, args=(tasks, running, lock, results, netlists)) for _ in range(WORKERS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    DOCUMENT.write_text(document(results, revision_text, netlists))
    print(f"wrote {DOCUMENT}")
    return 1 if any(failure for _, failure in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
