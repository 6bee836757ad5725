# Mismatch figures at 300 samples
import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 300
CORNER = "tt"
PAGE = ROOT / "doc" / "mc.rst"
RUNS = ROOT / "build" / "mc"

# statistics taken about the mean, whose worst sample lies farthest from it
SPREADS = ("sigma", "3sigma", "sigma/mean")


class McError(Exception):
    """A configuration, report or run that gives no figure."""


@dataclass
class Row:
    config: str
    design: str
    name: str
    figure: str
    statistic: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def printed(self):
        return self.figure.split(".", 1)[1]

    @property
    def key(self):
        return f"{self.design}:{self.name}"

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts)


@dataclass
class Result:
    row: Row
    ci: float
    figure: float
    worst: float
    worst_run: str
    status: str


def number(text, what):
    """Read a finite number, or fail naming what it was."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise McError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise McError(f"{what}: {text!r} is not finite")
    return value


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise McError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise McError(f"{path}: {error}") from None


def sampled_rows(config):
    """Every row with samples = 30 in a configuration and the files it includes."""
    path = ROOT / config
    top = read_toml(path)
    design = top.get("name", path.stem)
    rows = []
    pending = [top]
    while pending:
        table = pending.pop(0)
        for spec in table.get("spec", []):
            if spec.get("samples") != 30:
                continue
            for key in ("name", "figure"):
                if key not in spec:
                    raise McError(f"{config}: a sampled row has no {key}")
            if "." not in spec["figure"]:
                raise McError(f"{config}: row {spec['name']}: figure {spec['figure']!r} names no bench")
            rows.append(Row(config, design, spec["name"], spec["figure"], spec.get("statistic", "every sample"),
                            spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("at", {})))
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            pending.append(read_toml(ROOT / include))
    return rows


def listed(values):
    return values if isinstance(values, list) else [values]


def at_points(at):
    """The at table as --at options of signoff sim."""
    options = []
    for name, values in at.items():
        options += ["--at", f"{name}={','.join(str(value) for value in listed(values))}"]
    return options


# the CI figure from the last signoff run

def ci_figure(row, report_path):
    """The 30-sample figure of a row in the report of the last signoff run of its configuration."""
    try:
        report = json.loads(Path(report_path).read_text())
    except FileNotFoundError:
        raise McError(f"{report_path}: no report; run signoff run {row.config} first") from None
    except json.JSONDecodeError as error:
        raise McError(f"{report_path}: {error}") from None

    # a report of other sources holds another design's figures
    for name, digest in report.get("inputs", {}).items():
        source = ROOT / name
        if source.is_file() and hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            raise McError(f"{report_path}: {name} changed since that run; run signoff run {row.config} again")

    figures = report.get("figures", {})
    for key in (f"spec.{row.name}", f"spec.{row.name}.schematic"):
        if key in figures:
            return number(figures[key], f"{report_path}: {key}")
    raise McError(f"{report_path}: no figure for row {row.name}")


# the 300-sample run

def sim_figure(row, values_path):
    """The 300-sample figure of a row in values.csv of signoff sim."""
    try:
        with open(values_path, newline="") as handle:
            lines = [line for line in csv.DictReader(handle) if line.get("row") == row.name]
    except FileNotFoundError:
        raise McError(f"{values_path}: signoff sim wrote no values") from None
    sampled = [line for line in lines if f"{SAMPLES} samples" in (line.get("where") or "")]
    if len(sampled) != 1:
        raise McError(f"{values_path}: {len(sampled)} lines of {SAMPLES} samples for row {row.name}, 1 expected")
    return number(sampled[0].get("value"), f"{values_path}: row {row.name}")


def sample_values(row, bench_folder):
    """The row's printed figure in each sample's run log, by run folder."""
    folders = sorted(Path(bench_folder).glob(f"{CORNER}*_sample_*"))
    if not folders:
        raise McError(f"{bench_folder}: no sample runs")
    pattern = re.compile(rf"^{re.escape(row.printed)}\s*=\s*(\S+)\s*$")
    values = {}
    for folder in folders:
        try:
            lines = (folder / "run.log").read_text(errors="replace").splitlines()
        except FileNotFoundError:
            raise McError(f"{folder}: no run.log") from None
        found = [match.group(1) for match in map(pattern.match, lines) if match]
        if len(found) != 1:
            raise McError(f"{folder}/run.log: {row.printed} printed {len(found)} times, 1 expected")
        values[folder.name] = number(found[0], f"{folder}/run.log: {row.printed}")
    return values


def worst_sample(row, values):
    """The sample that sets the row's figure: farthest from the mean for a spread, else nearest its limit."""
    if not values:
        raise McError(f"row {row.name}: no samples")
    if row.statistic in SPREADS:
        mean = sum(values.values()) / len(values)
        return max(values.items(), key=lambda item: abs(item[1] - mean))
    if row.minimum is None and row.maximum is None:
        raise McError(f"row {row.name}: no limit")

    def margin(item):
        margins = []
        if row.minimum is not None:
            margins.append(item[1] - row.minimum)
        if row.maximum is not None:
            margins.append(row.maximum - item[1])
        return min(margins)
    return min(values.items(), key=margin)


def sim_status(row, output):
    """The word that signoff sim gave the row at 300 samples."""
    pattern = re.compile(rf"^row {re.escape(row.name)}, (\w[\w ]*?):.*{SAMPLES} samples")
    words = [match.group(1) for match in map(pattern.match, output.splitlines()) if match]
    if len(words) != 1:
        raise McError(f"signoff sim printed {len(words)} verdicts for row {row.name} at {SAMPLES} samples, 1 expected")
    return words[0]


def check_exit(code, output, label):
    """signoff sim exits with 1 when a row of the bench is missed, which still leaves every figure;
    anything else but 0 is a failed run."""
    lines = output.strip().splitlines()
    finished = bool(lines) and lines[-1].startswith("Not a sign-off.")
    if code not in (0, 1) or not finished:
        raise McError(f"signoff sim exited with {code} on {label}:\n" + "\n".join(lines[-20:]))


def expected_runs(row):
    count = SAMPLES
    for values in row.at.values():
        count *= len(listed(values))
    return count


def run_bench(rows, jobs, out=sys.stdout):
    """Run the bench of some rows, which share a configuration and conditions, at 300 samples."""
    row = rows[0]
    label = f"{row.design}:{row.bench}" + "".join(f" {name}={value}" for name, value in row.at.items())
    folder = RUNS / row.design / "_".join([row.bench] + [f"{name}_{value}" for name, value in row.at.items()])
    command = ["signoff", "sim", row.config, row.bench, "--corner", CORNER, "--samples", str(SAMPLES),
               "-j", str(jobs), "--out", str(folder)] + at_points(row.at)
    total = expected_runs(row)
    print(f"== {label} for {', '.join(each.name for each in rows)}: {' '.join(command)}", file=out, flush=True)

    # report progress from the finished run logs while signoff sim works
    done = threading.Event()
    bench_folder = folder / "spec" / row.bench

    def progress():
        step, shown = max(1, total // 10), -1
        while not done.wait(5):
            count = sum(1 for log in bench_folder.glob(f"{CORNER}*_sample_*/run.log")
                        if "Simulation executed" in log.read_text(errors="replace"))
            if count // step != shown // step:
                print(f"   {label}: {count} of {total} samples", file=out, flush=True)
                shown = count
    watcher = threading.Thread(target=progress, daemon=True)
    watcher.start()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    finally:
        done.set()
        watcher.join()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.out").write_text(result.stdout + result.stderr)
    check_exit(result.returncode, result.stdout, label)

    results = []
    for each in rows:
        values = sample_values(each, bench_folder)
        if len(values) != total:
            raise McError(f"row {each.key}: {len(values)} sample runs, {total} expected")
        name, worst = worst_sample(each, values)
        report = ROOT / "build" / "signoff" / each.design / "report.json"
        results.append(Result(each, ci_figure(each, report), sim_figure(each, folder / "spec" / "values.csv"),
                              worst, name, sim_status(each, result.stdout)))
    return results


def groups(rows):
    """Rows that one signoff sim serves: same configuration, bench and conditions, in first-seen order."""
    grouped = {}
    for row in rows:
        grouped.setdefault((row.config, row.bench, repr(sorted(row.at.items()))), []).append(row)
    return list(grouped.values())


# the page

def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise McError("git gives no commit")
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout
    changed = [line for line in state.splitlines() if not line.endswith("doc/mc.rst")]
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def cell(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    if value is None or str(value).strip() == "":
        raise McError("an empty table cell")
    return str(value)


def table(header, lines):
    """An RST simple table."""
    text = [[cell(value) for value in line] for line in lines]
    widths = [max(len(item) for item in column) for column in zip(header, *text)]
    rule = "  ".join("=" * width for width in widths)
    body = [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule]
    body += ["  ".join(item.ljust(width) for item, width in zip(line, widths)).rstrip() for line in text]
    return "\n".join(body + [rule])


def write_page(results, skipped, revision, path=PAGE):
    """Write the page of 300-sample figures; every figure must be a finite number."""
    for result in results:
        for name in ("ci", "figure", "worst"):
            value = getattr(result, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise McError(f"row {result.row.key}: {name} figure {value!r} is not a finite number")
    header = ["Row", "Statistic", "30 samples (CI)", f"{SAMPLES} samples", "Limit", "Unit",
              "Worst sample", "Worst run", f"At {SAMPLES}"]
    lines = [[result.row.key, result.row.statistic, float(result.ci), float(result.figure), result.row.limit(),
              result.row.unit or "-", float(result.worst), result.worst_run, result.status] for result in results]
    title = "Mismatch figures at 300 samples"
    text = [f".. Generated by make mc (python -m mbalay.mc) at commit {revision}. Do not edit.", "",
            title, "=" * len(title), "",
            f"Each row of the specification that CI judges over 30 mismatch samples is run here at the {CORNER} "
            f"corner over {SAMPLES} samples, with the same bench, the same conditions and fixed seeds "
            "(``signoff sim CONFIG BENCH --corner tt --samples 300``). The 30-sample figure is read from the "
            "report of the last ``signoff run`` of the configuration in the same checkout. The worst sample is the "
            "run farthest from the mean for a spread statistic, and the run nearest its limit otherwise. "
            "The last column is the verdict that ``signoff sim`` printed for the 300-sample figure.", ""]
    if results:
        text += [table(header, lines), ""]
    else:
        text += ["No row was run.", ""]
    text += ["Rows not run", "------------", ""]
    if skipped:
        text += ["These sampled rows were not run at commit " + revision.split()[0] + ":", ""]
        text += [f"- {row.key} ({row.figure})" for row in skipped]
    else:
        text += ["Every sampled row was run."]
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None, out=None):
    out = out or sys.stdout
    parser = argparse.ArgumentParser(prog="python -m mbalay.mc")
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rows", default="", help="row names, spaces between them; every sampled row if empty")
    parser.add_argument("--page", default=str(PAGE))
    args = parser.parse_args(argv)

    try:
        rows = [row for config in args.configs for row in sampled_rows(config)]
        wanted = args.rows.split()
        unknown = [name for name in wanted if not any(name in (row.name, row.key) for row in rows)]
        if unknown:
            raise McError(f"no sampled row named {', '.join(unknown)}")
        chosen = [row for row in rows if not wanted or row.name in wanted or row.key in wanted]
        skipped = [row for row in rows if row not in chosen]
        revision = commit()

        benches = groups(chosen)
        print(f"mc: {len(chosen)} of {len(rows)} sampled rows on {len(benches)} benches, {SAMPLES} samples each, "
              f"{args.jobs} jobs", file=out)
        results = []
        for index, group in enumerate(benches, 1):
            start = time.monotonic()
            for result in run_bench(group, args.jobs, out):
                results.append(result)
                print(f"   {result.row.key}: {result.row.statistic} {result.figure:.4g} at {SAMPLES} samples, "
                      f"{result.ci:.4g} at 30, {result.status}", file=out, flush=True)
            print(f"   bench {index} of {len(benches)} done in {time.monotonic() - start:.0f} s", file=out, flush=True)
        write_page(results, skipped, revision, args.page)
    except McError as error:
        print(f"error: {error}", file=out)
        return 1
    print(f"mc: wrote {args.page}", file=out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
