# -----------------------------------------------------------------------------
# cli.py: the urvary command
# -----------------------------------------------------------------------------

import datetime
import hashlib
import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import click

import numpy as np

from . import budget, coarse, kit, measure, montecarlo, nominal, spice
from .verify import VerifyError

CORNERS = {
    #  name            vdd   temp
    "tt_025C_1v80": (1.80, 25.0),
}

# Samples behind the released library of each corner. At tt_025C_1v80 the
# release of 2026-12-21 with 400 samples gave 7.06 chance misses to expect over
# 2,815 figures of the LVF form, as urvary verify printed them, and none missed.
LIBRARY_SAMPLES = {
    "tt_025C_1v80": 400,
}
PLANNED_CORNERS = ("tt_025C_1v50", "tt_025C_1v20", "tt_025C_1v00")
ALL_CELLS     = measure.SEQUENTIAL + measure.COMBINATIONAL
DEFAULT_CELLS = ALL_CELLS
CONFIG = Path("signoff/urvary.toml")
CHECK_POINT = ("sky130_fd_sc_hd__dfrtp_4", "CLK", "cell_rise")


# ----------------------------------------------------------------- helpers ---


def _corner(name: str) -> tuple[float, float]:
    if name in CORNERS:
        return CORNERS[name]
    if name in PLANNED_CORNERS:
        raise click.ClickException(f"corner {name} is planned but not built yet")
    raise click.ClickException(f"unknown corner {name}")


def _commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("-modified" if dirty else "")


def _changes_under(folder: str) -> list[str]:
    """Files under folder that differ from the commit, new files included."""
    try:
        status = subprocess.run(["git", "status", "--porcelain", "--", folder],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise click.ClickException(f"cannot read the work tree's state with git: {error}") \
            from None
    return [line[3:] for line in status.splitlines()]


def run_record(command: str, settings: dict) -> dict:
    digest = hashlib.sha256(json.dumps(settings, sort_keys=True).encode()).hexdigest()
    return {"date": datetime.date.today().isoformat(), "commit": _commit(),
            "config_hash": digest[:16], "command": command}


def _step(name: str):
    class Timer:
        def __enter__(self):
            self.start = time.monotonic()
            click.echo(f"urvary: {name}", err=True)

        def __exit__(self, kind, value, trace):
            if kind is None:
                click.echo(f"urvary: {name} done in {time.monotonic() - self.start:.1f} s",
                           err=True)
    return Timer()


def _fail(error: Exception):
    failure = click.ClickException(str(error))
    if isinstance(error, spice.Stopped):
        failure.exit_code = 130
    raise failure


def _library_samples(libraries) -> int:
    """The one sample count behind the sigma of a corner's written files."""
    from . import liberty, verify

    counts = set()
    for path in libraries:
        try:
            attributes = liberty.read_tables(Path(path).read_text())["attributes"]
            counts.add(verify.provenance(attributes, str(path))["samples"])
        except (ValueError, verify.VerifyError) as error:
            raise click.ClickException(f"{path}: {error}") from None
    if len(counts) != 1:
        raise click.ClickException(f"the libraries hold sigma from {sorted(counts)} samples")
    return counts.pop()


# ---------------------------------------------------------------- commands ---


class _Command(click.Command):
    """Cell names are checked before anything runs, and a step's missing or
    unreadable input stops the command in one line wherever it is read."""

    def invoke(self, context):
        try:
            measure.check_cells(context.params.get("cells") or ())
            return super().invoke(context)
        except (kit.StepError, measure.CellError) as error:
            raise click.ClickException(str(error)) from None
        except KeyboardInterrupt:
            failure = click.ClickException("stopped by a signal")
            failure.exit_code = 130
            raise failure from None


class _Group(click.Group):
    command_class = _Command


@click.group(cls=_Group)
@click.option("--build", "build", default="build", type=click.Path(file_okay=False),
              help="Build folder.")
@click.pass_context
def main(context, build):
    """Local-mismatch sigma of sequential cells, written as Liberty."""
    context.obj = {"build": Path(build)}
    spice.stop_on_sigterm()


@main.command("kit")
@click.pass_context
def kit_command(context):
    """Read the kit header and write the model sections."""
    try:
        header = kit.setup(context.obj["build"])
    except kit.KitError as error:
        _fail(error)
    click.echo(f"header of {header['library']}: thresholds "
               f"{header['input_threshold_pct_rise']:g} % delay, "
               f"{header['slew_lower_threshold_pct_rise']:g}/"
               f"{header['slew_upper_threshold_pct_rise']:g} % slew, derate "
               f"{header['slew_derate_from_library']:g}")


@main.command("extract")
@click.argument("cells", nargs=-1)
@click.pass_context
def extract_command(context, cells):
    """Extracted netlists from signoff extract."""
    cells = cells or ALL_CELLS
    try:
        written = _signoff_extract(cells, context.obj["build"] / "extracted")
    except RuntimeError as error:
        _fail(error)
    for path in written:
        click.echo(f"wrote {path}")


def _signoff_extract(cells, folder: Path) -> list[Path]:
    """Run signoff extract on cells and rename their files into folder."""
    from . import sta

    if not shutil.which("signoff"):
        raise RuntimeError("signoff is not on PATH")

    # signoff writes into a folder of its own and the netlists are renamed into
    # place once every one is written, because signoff removes a cell's netlist
    # before it extracts the cell
    staging = sta.temporary(folder)
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    try:
        run = subprocess.run(["signoff", "extract", str(CONFIG), *cells, "--to", str(staging)],
                             capture_output=True, text=True, check=False)
        if run.returncode:
            lines = (run.stdout + run.stderr).strip().splitlines()
            raise RuntimeError(f"signoff extract exited {run.returncode}"
                               + (f": {lines[-1].strip()}" if lines else ""))
        files = {}
        for cell_name in cells:
            for path in sorted(staging.glob(f"{cell_name}.*")):
                files[folder / path.name] = path
            if folder / f"{cell_name}.spice" not in files:
                raise RuntimeError(f"signoff extract wrote no {cell_name}.spice")
        folder.mkdir(parents=True, exist_ok=True)
        sta.replace(files, folder)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return list(files)


@main.command("nominal")
@click.option("--corner", default="tt_025C_1v80")
@click.argument("cells", nargs=-1)
@click.pass_context
def nominal_command(context, corner, cells):
    """Nominal tables, then a nominal-only Liberty per cell."""
    from . import liberty

    build = context.obj["build"]
    vdd, temp = _corner(corner)
    header = kit.load_header(build)
    for cell_name in cells or ALL_CELLS:
        with _step(f"nominal {cell_name} {corner}"):
            record = run_record(f"urvary nominal --corner {corner} {cell_name}",
                                {"cell": cell_name, "corner": corner,
                                 "step": nominal.NOMINAL_STEP, "limit_pct": nominal.LIMIT_PCT,
                                 "limit_ns": nominal.LIMIT_NS})
            try:
                result = nominal.characterise(cell_name, corner, vdd, temp, build, record)
            except (spice.SpiceError, kit.KitError) as error:
                _fail(error)
            nominal.write(result, build)
            text = liberty.write_cell_library(header, result)
            liberty.write_file(build / "lib_nominal" / corner / f"{cell_name}.lib", text)
            for entry in result["refinement"]:
                added = ", ".join(f"{'slew' if item['axis'] == 1 else 'load'} "
                                  f"{item['value']:.5g} ({item['miss_pct']:.1f} %)"
                                  for item in entry["added"]) or "none"
                click.echo(f"{cell_name} {entry['related_pin']}: {entry['simulated']} points, "
                           f"added {added}")
                for item in entry["unresolved"]:
                    click.echo(f"{cell_name} {entry['related_pin']}: still misses "
                               f"{item['miss_pct']:.1f} % at axis {item['axis']} "
                               f"value {item['value']:.5g} with 12 points")


@main.command("ops")
@click.option("--corner", default="tt_025C_1v80")
@click.option("--design", default="designs/pipeline", type=click.Path(file_okay=False),
              help="Folder holding synth.ys and RTL, or mapped.v, and DESIGN.sdc.")
@click.option("--pending", "pending_list", default="signoff/pending", show_default=True,
              type=click.Path(dir_okay=False),
              help="Pending list whose left_out: rows name the arcs the written files lack.")
@click.pass_context
def ops_command(context, corner, design, pending_list):
    """Operating points of the design from OpenSTA report_dcalc."""
    from . import extra, pending, sta

    build = context.obj["build"]
    vdd, temp = _corner(corner)
    design = Path(design)
    nominal_folder = build / "lib_nominal" / corner
    libraries = kit.step_files(nominal_folder, "*.lib", "nominal")
    try:
        left_out = pending.read_left_out(Path(pending_list), corner)
    except pending.PendingError as error:
        _fail(error)
    known, ties = dict(sta.ARCS), {}
    try:
        if sta.design_form(design) == "mapped":
            files, gates, plain = _extra_cells(build, corner, vdd, temp, design)
            libraries += files
            known.update(extra.design_arcs(gates))
            ties = extra.tie_outputs(plain)
        with _step(f"operating points {corner}"):
            ops = sta.operating_points(corner, libraries, design, build, known=known, ties=ties)
    except (sta.StaError, extra.ExtraError, spice.SpiceError, kit.KitError,
            RuntimeError) as error:
        _fail(error)
    held = f", {len(ops['held'])} held by ties" if ops.get("held") else ""
    click.echo(f"{len(ops['arcs'])} arcs from {design.name}{held}")

    # arcs the written files leave out, which the nominal files still hold
    for arc in left_out:
        users = sorted({point["instance"] for point in ops["arcs"]
                        if (point["cell"], point["from"], point["to"]) ==
                        (arc.cell, arc.related_pin, arc.pin)})
        if users:
            names = users[0] if len(users) == 1 else \
                f"{', '.join(users[:-1])} and {users[-1]}"
            click.echo(f"left out of the written library: {arc.cell} {arc.related_pin} to "
                       f"{arc.pin}, used by {names}; operating points taken from "
                       f"{nominal_folder}")


def _extra_cells(build: Path, corner: str, vdd: float, temp: float, design: Path) -> tuple:
    """Liberty of the mapped netlist's cells outside the five, in build/lib_extra/CORNER.

    A gate gets nominal tables from its extracted netlist, a cell with inputs
    only its pin capacitances from the same netlist, and a cell without pins
    or with constant outputs its pins only. None is a written library cell.
    """
    from . import extra, liberty, sta

    log = sta.temporary(build / "ops" / "netlist.yosys.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        types = sorted(set(sta.read_netlist(design / sta.MAPPED, design.resolve().name,
                                            log).values()))
    finally:
        log.unlink(missing_ok=True)
    classes = {name: extra.classify(name) for name in types if name not in measure.CELLS}
    gates = {name: value for name, (kind, value) in classes.items() if kind == "gate"}
    plain = {name: value for name, (kind, value) in classes.items() if kind == "plain"}
    inputs = {name: value for name, (kind, value) in classes.items() if kind == "input"}

    header = kit.load_header(build)
    folder = build / "lib_extra" / corner
    command = f"urvary ops --corner {corner} --design {design}"
    files = []
    for name, record in plain.items():
        run = run_record(command, {"cell": name, "corner": corner})
        text = liberty.write_cell_library(header, extra.plain_record(record, corner, vdd, temp,
                                                                     run))
        files.append(liberty.write_file(folder / f"{name}.lib", text))

    if gates or inputs:
        names = [*gates, *inputs]
        with _step(f"extract {', '.join(kit.short_name(name) for name in names)}"):
            _signoff_extract(names, build / "extracted_extra")
    for name, cell_def in inputs.items():
        measure.EXTRA[name] = cell_def
        with _step(f"pin capacitance {name} {corner}"):
            record = run_record(command, {"cell": name, "corner": corner,
                                          "step": nominal.NOMINAL_STEP})
            plain[name] = extra.input_record(name, corner, vdd, temp, build, record,
                                             build / "extracted_extra" / f"{name}.spice")
        text = liberty.write_cell_library(header, plain[name])
        files.append(liberty.write_file(folder / f"{name}.lib", text))
    for name, views in gates.items():
        with _step(f"nominal {name} {corner}, operating points only"):
            record = run_record(command, {"cell": name, "corner": corner,
                                          "step": nominal.NOMINAL_STEP,
                                          "limit_pct": nominal.LIMIT_PCT,
                                          "limit_ns": nominal.LIMIT_NS})
            result = extra.characterise(views, corner, vdd, temp, build, record,
                                        build / "extracted_extra" / f"{name}.spice")
        nominal.write(result, build, "nominal_extra")
        text = liberty.write_cell_library(header, result)
        files.append(liberty.write_file(folder / f"{name}.lib", text))
        for entry in result["refinement"]:
            click.echo(f"urvary: {name} {entry['related_pin']} to {entry['pin']}: "
                       f"{entry['simulated']} points, {len(entry['added'])} index values "
                       f"added, {len(entry['unresolved'])} misses left", err=True)
    return files, gates, plain


def _ops(build: Path, corner: str) -> dict:
    return kit.load_step(build / "ops" / f"{corner}.json", "ops")


def _check_samples(samples: int | None) -> None:
    from .stats import MIN_SAMPLES

    if samples is not None and samples < MIN_SAMPLES:
        raise click.ClickException(f"--samples {samples} is too few, as a std dev and "
                                   f"skewness need at least {MIN_SAMPLES} samples")


def _count_line(name: str, ran: spice.Count, cached: spice.Count, seconds: float) -> str:
    def figures(count):
        return (f"{count.decks:,} decks, {count.transients:,} transients, "
                f"{count.steps:,} steps")
    return f"{name}: ran {figures(ran)}; from cache {figures(cached)}; {seconds:.1f} s wall"


def _cell_tables(build: Path, corner: str, cell_name: str, arcs) -> tuple:
    base = nominal.load(build, corner, cell_name)
    try:
        tables = montecarlo.nominal_tables(base, cell_name, arcs)
    except ValueError as error:
        _fail(error)
    if not tables:
        _fail(RuntimeError(f"{cell_name} has none of the arcs {', '.join(sorted(arcs))}"))
    return base, tables


def _step_rule(record: dict, path: Path) -> None:
    """Refuse grids that a pilot chose on decks of another time step rule."""
    found = record.get("pilot", {}).get("step")
    if found != montecarlo.STEP_RULE:
        raise coarse.GridError(f"{path} was chosen on decks of step rule {found}, the decks "
                               f"now use {montecarlo.STEP_RULE}: run urvary pilot again")


def _grid_file(path: Path, corner: str) -> dict:
    try:
        record = coarse.read_grid(path, corner)
        _step_rule(record, path)
        return record
    except coarse.GridError as error:
        _fail(error)


def _seed_ranges(corner: str) -> dict:
    from . import paths

    return {"library": (montecarlo.SEED_BASE, LIBRARY_SAMPLES.get(corner, montecarlo.SAMPLES)),
            "rerun": (montecarlo.RERUN_SEED_BASE, montecarlo.RERUN_SAMPLES),
            "design": (montecarlo.DESIGN_SEED_BASE, montecarlo.DESIGN_SAMPLES),
            "path": (paths.SEED_BASE, paths.SAMPLES)}


def _check_seeds(kind: str, seed_base: int, samples: int, corner: str) -> None:
    """Refuse seeds that another run of the corner uses, so that every run stays independent."""
    names = {"library": "library", "rerun": "rerun", "design": "design run",
             "path": "timed paths"}
    last = seed_base + samples - 1
    for other, (first, count) in _seed_ranges(corner).items():
        if other != kind and seed_base <= first + count - 1 and first <= last:
            raise click.ClickException(
                f"seeds {seed_base} to {last} overlap those of the {names[other]}, {first} "
                f"to {first + count - 1}: give --seed-base outside them")


def _command(build: Path, title: str, corner: str, samples: int, seed_base: int, arcs,
             cell_name: str, extra: tuple = ()) -> str:
    """The command with every option that changes the statistics."""
    command = ["urvary"] + (["--build", str(build)] if build != Path("build") else [])
    command += [title, "--corner", corner, "--samples", str(samples),
                "--seed-base", str(seed_base)]
    if arcs:
        run_arcs = [arc.related_pin for arc in measure.cell(cell_name).arcs
                    if arc.related_pin in arcs]
        command += ["--arcs", ",".join(run_arcs)]
    return " ".join(command + list(extra) + [cell_name])


def _run_dies(title, cell_name, corner, build, base, points_of, samples, seed_base):
    vdd, temp = _corner(corner)
    start = time.monotonic()
    try:
        run = montecarlo.run_dies(cell_name, corner, vdd, temp, build, base, points_of,
                                  samples, seed_base,
                                  label=f"{kit.short_name(cell_name)} {title}")
    except spice.SpiceError as error:
        _fail(error)
    click.echo(_count_line(f"{cell_name} {title}", run["ran"], run["cached"],
                           time.monotonic() - start))
    return run


def _reference(cell_name, corner, build, base, points):
    vdd, temp = _corner(corner)
    try:
        return montecarlo.reference_run(cell_name, corner, vdd, temp, build, base, points)
    except spice.SpiceError as error:
        _fail(error)


def _write_report(results, report, title, notes=(), other_counts=False) -> None:
    """The report of this run's cells; the other cells of a report of the same
    settings and first seed are kept, of another sample count only where
    other_counts is set."""
    try:
        dropped = montecarlo.write_report(results, Path(report), [
            f"Generated by urvary {title}; do not edit. Run {results[0]['run']['date']}, "
            f"commit {results[0]['run']['commit']}.",
            f"Models tt_mm, each point's step a {montecarlo.EDGE_STEPS}th of its fastest nominal "
            f"output edge, {montecarlo.LEAST_STEP * 1e12:g} to {montecarlo.MC_STEP * 1e12:g} ps, "
            f"each die's deviation taken against a mismatch-free run of the same points "
            f"(models tt)."] + list(notes) +
            [f"command {result['cell']}: {result['run']['command']}" for result in results],
            other_counts)
    except montecarlo.ReportError as error:
        _fail(error)
    if dropped:
        click.echo(f"{report} held {', '.join(dropped)} from a run of other settings, which "
                   f"it no longer holds")


def _omitted(result: dict) -> None:
    for arc in result["arcs"]:
        for table, reason in arc["omitted"].items():
            click.echo(f"{result['cell']} {arc['related_pin']} {table}: left out, {reason}")


def _arcs_option(arcs: str):
    return {name for name in arcs.split(",") if name} or None


@main.command("pilot")
@click.option("--corner", default="tt_025C_1v80")
@click.option("--grid", "grid_path", default=None, type=click.Path(dir_okay=False),
              help="Coarse grid file (default reports/grid/CORNER.json); the other cells in "
                   "it are kept.")
@click.argument("cells", nargs=-1)
@click.pass_context
def pilot_command(context, corner, grid_path, cells):
    """The first dies on every nominal point, and the coarse grid each table needs."""
    build = context.obj["build"]
    _corner(corner)
    cells = cells or DEFAULT_CELLS
    path = Path(grid_path) if grid_path else Path("reports/grid") / f"{corner}.json"
    count, seed_base = coarse.PILOT_SAMPLES, montecarlo.SEED_BASE
    chosen = {}
    for cell_name in cells:
        with _step(f"pilot {cell_name} {corner}, {count} samples on every nominal point"):
            base, tables = _cell_tables(build, corner, cell_name, None)
            every = montecarlo.whole_points(tables)
            reference = _reference(cell_name, corner, build, base, every)
            run = _run_dies("pilot", cell_name, corner, build, base, lambda k: every, count,
                            seed_base)
            entries = {}
            for table in tables:
                index_1, index_2 = table["index_1"], table["index_2"]
                grid = [(s, l) for s in index_1 for l in index_2]
                direct = montecarlo.deviations(run, reference, table, grid, range(count))
                if np.isnan(direct).any():
                    die = int(np.argwhere(np.isnan(direct))[0][0])
                    _fail(RuntimeError(f"{cell_name} {table['key']}: pilot die {die} (seed "
                                       f"{seed_base + die}) failed a measurement after a "
                                       f"{montecarlo.WINDOW_RETRY}x window, so no coarse "
                                       f"grid can be chosen"))
                picked = coarse.choose(index_1, index_2,
                                       direct.reshape(count, len(index_1), len(index_2)))
                entries[table["key"]] = coarse.table_entry(index_1, index_2, picked)
                entry = entries[table["key"]]
                grown = ", ".join(f"{'slew' if step['axis'] == 1 else 'load'} "
                                  f"{step['value']:.5g}" for step in picked["steps"]) or "none"
                click.echo(f"{cell_name} {table['key']}: coarse grid "
                           f"{len(entry['coarse_1'])} x {len(entry['coarse_2'])} of "
                           f"{len(index_1)} x {len(index_2)}, added {grown}, worst "
                           f"interpolation {entry['worst_ratio']:.2f} of its allowance")
            chosen[cell_name] = entries

    record = run_record(f"urvary pilot --corner {corner} {' '.join(cells)}",
                        {"corner": corner, "cells": list(cells), "step": montecarlo.STEP_RULE})
    try:
        coarse.write_grid(path, corner, chosen, record,
                          {"samples": count, "seed_first": seed_base,
                           "seed_last": seed_base + count - 1,
                           "step": montecarlo.STEP_RULE})
    except coarse.GridError as error:
        _fail(error)
    click.echo(f"wrote {path}")


@main.command("mc")
@click.option("--corner", default="tt_025C_1v80")
@click.option("--samples", default=None, type=int,
              help="Samples (default the corner's library count).")
@click.option("--seed-base", default=montecarlo.SEED_BASE, show_default=True)
@click.option("--report", default=None, type=click.Path(dir_okay=False),
              help="Short CSV report (default BUILD/reports/sigma/CORNER.csv; urvary "
                   "release copies it to reports/sigma/).")
@click.option("--arcs", default="", help="Related pins to run, comma separated (default all).")
@click.option("--grid", "grid_path", default=None, type=click.Path(dir_okay=False),
              help="Coarse grid file (default reports/grid/CORNER.json).")
@click.argument("cells", nargs=-1)
@click.pass_context
def mc_command(context, corner, samples, seed_base, report, arcs, grid_path, cells):
    """Mismatch Monte Carlo on the coarse grids, written on the nominal grids."""
    _check_samples(samples)
    _corner(corner)
    build = context.obj["build"]
    samples = LIBRARY_SAMPLES[corner] if samples is None else samples
    if samples < coarse.PILOT_SAMPLES:
        raise click.ClickException(f"--samples {samples} is fewer than the "
                                   f"{coarse.PILOT_SAMPLES} pilot dies that judge the "
                                   f"interpolation")
    _check_seeds("library", seed_base, samples, corner)
    chosen = _arcs_option(arcs)
    path = Path(grid_path) if grid_path else Path("reports/grid") / f"{corner}.json"
    record = _grid_file(path, corner)
    if record["pilot"].get("seed_first") != seed_base:
        _fail(RuntimeError(f"{path} was chosen on pilot dies from seed "
                           f"{record['pilot'].get('seed_first')}, not --seed-base {seed_base}"))
    report = report or build / "reports" / "sigma" / f"{corner}.csv"

    results = []
    for cell_name in cells or DEFAULT_CELLS:
        with _step(f"mc {cell_name} {corner}, {samples} samples"):
            base, tables = _cell_tables(build, corner, cell_name, chosen)
            try:
                grids = montecarlo.coarse_grids(record, path, cell_name, tables)
            except coarse.GridError as error:
                _fail(error)
            every = montecarlo.whole_points(tables)
            few = montecarlo.coarse_points(tables, grids)
            command = _command(build, "mc", corner, samples, seed_base, chosen, cell_name)
            meta = run_record(command, {"cell": cell_name, "corner": corner,
                                        "samples": samples, "seed_base": seed_base,
                                        "step": montecarlo.STEP_RULE, "every": every,
                                        "coarse": few})
            reference = _reference(cell_name, corner, build, base, every)
            run = _run_dies("mc", cell_name, corner, build, base,
                            lambda k: every if k < coarse.PILOT_SAMPLES else few, samples,
                            seed_base)
            result = montecarlo.library_statistics(cell_name, corner, tables, grids, run,
                                                   reference, samples, seed_base, meta)
            folder = build / "stats" / corner
            montecarlo.write_values(result, folder)
            montecarlo.write_stats(result, folder)
            results.append(result)
            _omitted(result)
            for arc in result["arcs"]:
                for table, pilot in arc["pilot"].items():
                    click.echo(f"{cell_name} {arc['related_pin']} {table}: pilot "
                               f"interpolation {pilot['ratio']:.2f} of its allowance at worst "
                               f"({pilot['figure']} at slew {pilot['slew']:.5g} ns, load "
                               f"{pilot['load']:.5g} pF)")
    _write_report(results, report, "mc",
                  [f"coarse grids from {path}; the first {coarse.PILOT_SAMPLES} dies ran "
                   f"every nominal point and judged the interpolation."])


def _point_run(title, cell_name, corner, build, base, tables, points, union, reference_points,
               samples, seed_base, chosen) -> dict:
    """Dies run directly at each table's own points, with their statistics."""
    command = _command(build, title, corner, samples, seed_base, chosen, cell_name)
    meta = run_record(command, {"cell": cell_name, "corner": corner, "samples": samples,
                                "seed_base": seed_base, "step": montecarlo.STEP_RULE,
                                "points": union})
    reference = _reference(cell_name, corner, build, base, reference_points)
    run = _run_dies(title, cell_name, corner, build, base, lambda k: union, samples, seed_base)
    result = montecarlo.point_statistics(cell_name, corner, tables, points, base, run,
                                         reference, samples, seed_base, meta)
    montecarlo.write_stats(result, build / f"stats_{title}" / corner)
    _omitted(result)
    return result


@main.command("rerun")
@click.option("--corner", default="tt_025C_1v80")
@click.option("--samples", default=montecarlo.RERUN_SAMPLES, show_default=True)
@click.option("--seed-base", default=montecarlo.RERUN_SEED_BASE, show_default=True)
@click.option("--arcs", default="", help="Related pins to rerun, comma separated (default all).")
@click.option("--report", default=None, type=click.Path(dir_okay=False),
              help="Short CSV report (default reports/rerun/CORNER.csv).")
@click.option("--grid", "grid_path", default=None, type=click.Path(dir_okay=False),
              help="Coarse grid file (default reports/grid/CORNER.json).")
@click.argument("cells", nargs=-1)
@click.pass_context
def rerun_command(context, corner, samples, seed_base, arcs, report, grid_path, cells):
    """Independent Monte Carlo at the coarse and worst pilot points, for urvary verify."""
    _check_samples(samples)
    _corner(corner)
    _check_seeds("rerun", seed_base, samples, corner)
    build = context.obj["build"]
    chosen = _arcs_option(arcs)
    path = Path(grid_path) if grid_path else Path("reports/grid") / f"{corner}.json"
    record = _grid_file(path, corner)
    report = report or Path("reports/rerun") / f"{corner}.csv"

    results = []
    for cell_name in cells or DEFAULT_CELLS:
        with _step(f"rerun {cell_name} {corner}, {samples} samples"):
            base, tables = _cell_tables(build, corner, cell_name, chosen)
            try:
                grids = montecarlo.coarse_grids(record, path, cell_name, tables)
            except coarse.GridError as error:
                _fail(error)
            points = {table["key"]: montecarlo.rerun_points(table, grids[table["key"]])
                      for table in tables}
            union = montecarlo.coarse_points(tables, grids, worst=True)
            # the library's mismatch-free deck holds every rerun point
            results.append(_point_run("rerun", cell_name, corner, build, base, tables, points,
                                      union, montecarlo.whole_points(tables), samples,
                                      seed_base, chosen))
    _write_report(results, report, "rerun",
                  [f"points: every coarse point of {path} and each table's "
                   f"{coarse.RERUN_WORST} worst others in its pilot."])


@main.command("design")
@click.option("--corner", default="tt_025C_1v80")
@click.option("--samples", default=montecarlo.DESIGN_SAMPLES, show_default=True)
@click.option("--seed-base", default=montecarlo.DESIGN_SEED_BASE, show_default=True)
@click.option("--arcs", default="", help="Related pins to run, comma separated (default all).")
@click.option("--report", default=None, type=click.Path(dir_okay=False),
              help="Short CSV report (default reports/design/CORNER.csv).")
@click.argument("cells", nargs=-1)
@click.pass_context
def design_command(context, corner, samples, seed_base, arcs, report, cells):
    """Monte Carlo at the design's operating points, the figures the design reports."""
    _check_samples(samples)
    _corner(corner)
    _check_seeds("design", seed_base, samples, corner)
    build = context.obj["build"]
    chosen = _arcs_option(arcs)
    ops = _ops(build, corner)
    report = report or Path("reports/design") / f"{corner}.csv"

    results = []
    for cell_name in cells or DEFAULT_CELLS:
        with _step(f"design {cell_name} {corner}, {samples} samples"):
            base, tables = _cell_tables(build, corner, cell_name, chosen)
            try:
                points = {table["key"]: [(s, l, "design") for s, l in
                                         montecarlo.design_points(ops, cell_name, table)]
                          for table in tables}
            except ValueError as error:
                _fail(error)
            union = sorted({(table["arc"], s, l) for table in tables
                            for s, l, _ in points[table["key"]]})
            results.append(_point_run("design", cell_name, corner, build, base, tables, points,
                                      union, union, samples, seed_base, chosen))
    # a cell whose design point missed on the first dies is run again on more
    _write_report(results, report, "design",
                  ["points: the design's operating points of each table, clustered within "
                   "10 % per axis."], other_counts=True)


@main.command("verify")
@click.option("--lib", "libraries", multiple=True, required=True,
              type=click.Path(dir_okay=False, exists=True), help="Written Liberty file.")
@click.option("--rerun", "rerun", required=True, type=click.Path(dir_okay=False),
              help="Rerun report (CSV).")
@click.option("--arcs", default="", help="Judge only these related pins, comma separated.")
@click.option("--out", default=None, type=click.Path(dir_okay=False),
              help="Result file (default BUILD/verify/sigma.json).")
@click.option("--report", default=None, type=click.Path(dir_okay=False),
              help="Also write the printed summary here, with the sample counts "
                   "(reports/verify/CORNER.txt in a release).")
@click.option("--pending", default="signoff/pending", show_default=True,
              type=click.Path(dir_okay=False),
              help="Pending list whose left_out: rows must name every sigma left out.")
@click.option("--statistics", "statistics", default=None, type=click.Path(dir_okay=False),
              help="Statistics report that the files name by its digest (default "
                   "reports/sigma/CORNER.csv, the corner read from each library name).")
@click.option("--design", "design", default=None, type=click.Path(dir_okay=False),
              help="Design run report (default reports/design/CORNER.csv, the corner read "
                   "from each library name).")
@click.option("--grid", "grid_path", default=None, type=click.Path(dir_okay=False),
              help="Coarse grid file of the pilot (default reports/grid/CORNER.json).")
@click.pass_context
def verify_command(context, libraries, rerun, arcs, out, report, pending, statistics, design,
                   grid_path):
    """Each written sigma and moment against the rerun, the pilot and the design run."""
    from . import liberty, verify

    chosen = {name for name in arcs.split(",") if name} or None
    try:
        report_rows = verify.read_rerun(Path(rerun))
        verify.check_commit(report_rows, Path(rerun))
        rows = verify.left_out_rows(Path(pending))
        results, read, grids, designs = [], set(), {}, {}
        for path in libraries:
            text = Path(path).read_text()
            library = liberty.read_tables(text)
            corner = {verify.library_corner(library, name) for name in library["cells"]}
            if len(corner) != 1:
                raise verify.VerifyError(f"{path} holds no cell or cells of several corners")
            corner = corner.pop()
            source = Path(statistics) if statistics else \
                Path("reports/sigma") / f"{corner}.csv"
            if source not in read:
                verify.check_commit(verify.read_statistics(source), source)
                read.add(source)

            where = Path(grid_path) if grid_path else Path("reports/grid") / f"{corner}.json"
            if (where, corner) not in grids:
                grids[where, corner] = coarse.read_grid(where, corner)
                _step_rule(grids[where, corner], where)
            named = Path(design) if design else Path("reports/design") / f"{corner}.csv"
            if named not in designs:
                if not named.is_file():
                    raise verify.VerifyError(f"design run report {named} missing: give it "
                                             f"with --design")
                designs[named] = verify.read_rerun(named)
                verify.check_commit(designs[named], named)
            results += verify.check_library(text, report_rows, source, chosen, rows,
                                            grids[where, corner], designs[named])
    except (verify.VerifyError, coarse.GridError, ValueError) as error:
        _fail(error)

    path = Path(out) if out else context.obj["build"] / "verify" / "sigma.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results, indent=1) + "\n")

    def table(item):
        return (f"{item['cell']} {item['related_pin']} to {item['pin']} {item['timing_type']} "
                f"{item['table']}")

    def where(item):
        text = f"{table(item)} {item['figure']}"
        if "slew_ns" in item:
            text += f" {item['point']} slew {item['slew_ns']:.5g} load {item['load_pf']:.5g}"
        return text

    def figure(item, value):
        return f"{value:.4g}" if item["figure"] == "skewness" else f"{value * 1e3:.3f} ps"

    lines = []
    for item in results:
        if item["status"] == "fail":
            text = item.get("reason") or ""
            if "written" in item and "error" in item:
                run = "design run" if item["point"] == "design" else "rerun"
                text = (f"written {figure(item, item['written'])}, {run} "
                        f"{figure(item, item['rerun'])}, bound {figure(item, item['bound'])}, "
                        f"chance {100 * item['chance']:.2f} %" + (f", {text}" if text else ""))
            lines.append(f"FAIL {where(item)}: {text}")

    result = verify.summary(results)
    lines.append(f"{'figure':<12} {'judged':>6} {'failed':>6} {'worst/bound':>11} "
                 f"{'chance':>7}  worst at")
    for kind, entry in result["kinds"].items():
        worst = entry["worst"]
        ratio = f"{worst['error'] / worst['bound']:+.2f}" if worst else "-"
        lines.append(f"{kind:<12} {entry['judged']:>6} {entry['failed']:>6} {ratio:>11} "
                     f"{100 * entry['chance']:>6.2f}%  {where(worst) if worst else 'none'}")
    pilot = result["pilot"]
    worst = pilot["worst"]
    ratio = f"{worst['error'] / worst['bound']:+.2f}" if worst else "-"
    lines.append(f"{'pilot':<12} {pilot['judged']:>6} {pilot['failed']:>6} {ratio:>11} "
                 f"{'-':>7}  " + (f"{where(worst)} {worst['pilot_figure']}" if worst else
                                  "none"))
    for kind, entry in result["checks"].items():
        lines.append(f"{kind:<12} {entry['judged']:>6} {entry['failed']:>6}  tables, "
                     + ("against the statistics report to its digits" if kind == "statistics"
                        else "of the cell's definition against the file and signoff/pending"))
    for entry in result["tables"]:
        lines.append(f"{table(entry)}: rerun judged {entry['rerun']} entries, the pilot alone "
                     f"{entry['pilot']}" + (f", {entry['unjudged']} not judged"
                                            if entry["unjudged"] else ""))
    entries = result["entries"]
    lines.append(f"entries: rerun judged {entries['rerun']}, the pilot alone {entries['pilot']}"
                 + (f", {entries['unjudged']} not judged" if entries["unjudged"] else ""))
    gone = {f"{item['cell']} {item['related_pin']} to {item['pin']}"
            + (" (whole arc)" if item["left_out"] == "arc" else f" {item['table']} sigma")
            for item in results if item["figure"] == "completeness" and item.get("left_out")
            and item["status"] == "pass"}
    lines.append(f"left out: {'; '.join(sorted(gone)) if gone else 'none'} (listed in "
                 f"signoff/pending)")
    ranges = [item for item in results if item["figure"] == "range"]
    lines.append(f"{'range':<12} {len(ranges):>6} "
                 f"{sum(item['status'] == 'fail' for item in ranges):>6}  least sigma over "
                 f"the declared range: " + (
                     f"{min(item.get('least', float('inf')) for item in ranges) * 1e3:.3f} ps"
                     if any("least" in item for item in ranges) else "none"))
    lines.append(f"check: {result['judged']} judged, {result['failed']} failed, "
                 f"{result['not_compared']} tables not compared; {result['expected_misses']:.2f} "
                 f"misses expected by sampling alone from correct figures")
    lines.append("chance: the largest chance over a kind's figures that a correct figure misses "
                 "its bound by sampling alone, the pilot's interpolation error at the point "
                 "included; the pilot's own entries carry none")
    for line in lines:
        click.echo(line)

    if report:
        counts = sorted({verify.provenance(liberty.read_tables(Path(name).read_text())
                                           ["attributes"], name)["samples"]
                         for name in libraries})

        record = run_record("urvary verify", {"libraries": sorted(libraries), "rerun": rerun,
                                              "design": sorted(map(str, designs)),
                                              "grid": sorted(str(name) for name, _ in grids)})
        head = [f"# Generated by urvary verify; do not edit. Run {record['date']}, "
                f"commit {record['commit']}.",
                f"# library: {', '.join(sorted(libraries))}",
                f"# library samples: {', '.join(str(count) for count in counts)}; "
                f"rerun {verify.run_spans(rerun, report_rows)}"]
        head += [f"# design run {verify.run_spans(name, found)}"
                 for name, found in designs.items()]
        head += [f"# coarse grids: {name}" for name, _ in grids]
        head += [f"# expected chance misses over {result['judged']} comparisons: "
                 f"{result['expected_misses']:.2f}"]
        target = Path(report)
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_name(target.name + ".partial")
        partial.write_text("\n".join(head + lines) + "\n")
        partial.replace(target)

    if result["judged"] == 0:
        _fail(RuntimeError("no figure was judged"))
    if result["failed"]:
        sys.exit(1)


@main.command("liberty")
@click.option("--corner", default="tt_025C_1v80")
@click.option("--out", default=None, type=click.Path(file_okay=False),
              help="Folder (default BUILD/lib/sky130_fd_sc_hd/CORNER).")
@click.option("--opensta-constraint-alias", is_flag=True,
              help="Also write the constraint sigma and moments under the names OpenSTA "
                   "3.1.0 reads.")
@click.option("--from-report", "from_report", default=None,
              type=click.Path(dir_okay=False, exists=True),
              help="Take the statistics from this report (reports/sigma/CORNER.csv) "
                   "in place of BUILD/stats.")
@click.option("--arcs", default="",
              help="Related pins whose sigma is written, comma separated; every other arc "
                   "gets its nominal tables only (default every arc, each with its sigma).")
@click.argument("cells", nargs=-1)
@click.pass_context
def liberty_command(context, corner, out, opensta_constraint_alias, from_report, arcs, cells):
    """Liberty with nominal tables and early and late ocv_sigma, and its LVF form.

    OpenSTA 3.1.0 in normal mode takes ocv_std_dev over the early and late
    ocv_sigma groups, which would drop the mean shift, so the LVF moments go in
    a second file in the subfolder lvf/ for its skew_normal mode.
    """
    from . import liberty, pending, verify

    build = context.obj["build"]
    _corner(corner)
    header = kit.load_header(build)
    folder = Path(out) if out else build / "lib" / kit.LIBRARY / corner
    cells = cells or DEFAULT_CELLS
    chosen = {name for name in arcs.split(",") if name} or None
    if chosen:
        known = {arc.related_pin for name in cells for arc in measure.cell(name).arcs}
        if chosen - known:
            _fail(RuntimeError(f"--arcs names {', '.join(sorted(chosen - known))}, which is "
                               f"the related pin of no arc of {', '.join(cells)}"))
        for cell_name in cells:
            if not chosen & {arc.related_pin for arc in measure.cell(cell_name).arcs}:
                _fail(RuntimeError(f"{cell_name} has none of the arcs "
                                   f"{', '.join(sorted(chosen))}"))
    try:
        pending_rows = pending.left_out(pending.read_rows())
    except pending.PendingError as error:
        _fail(error)

    for cell_name in cells:
        base = nominal.load(build, corner, cell_name)
        if from_report:
            try:
                sigma = montecarlo.index_on_nominal(montecarlo.statistics_from_report(
                    Path(from_report), cell_name, corner,
                    montecarlo.report_run(Path(from_report), cell_name)), base, cell_name)
            except (ValueError, verify.VerifyError) as error:
                _fail(error)
        else:
            sigma = kit.load_step(build / "stats" / corner / f"{cell_name}.json", "mc")
        if chosen:
            sigma["arcs"] = [arc for arc in sigma["arcs"] if arc["related_pin"] in chosen]

        # A sigma table missed by urvary verify stands in signoff/pending, by its
        # arc or by itself, and is left out here. Every table left out must
        # stand there with its measured error.
        for arc in sigma["arcs"]:
            key = (arc["pin"], arc["related_pin"], arc["timing_type"])
            arc.setdefault("omitted", {})
            for table in list(arc.get("sigma", {})):
                for row in (liberty.left_out_key(cell_name, corner, key),
                            liberty.left_out_key(cell_name, corner, key, table)):
                    if row in pending_rows:
                        arc["omitted"][table] = f"listed in signoff/pending, {pending_rows[row]}"
                        del arc["sigma"][table]
                        break

        # every table of a characterised arc has its statistics or a pending row
        for definition in measure.cell(cell_name).arcs:
            if chosen and definition.related_pin not in chosen:
                continue
            pins = [entry["pin"] for entry in base["arcs"]
                    if (entry["related_pin"], entry["timing_type"]) ==
                    (definition.related_pin, definition.timing_type)]
            if len(pins) != 1:
                _fail(RuntimeError(f"{cell_name} has {len(pins)} nominal arcs from "
                                   f"{definition.related_pin} ({definition.timing_type}); "
                                   f"run urvary nominal again"))
            key = (pins[0], definition.related_pin, definition.timing_type)
            arc = next((arc for arc in sigma["arcs"]
                        if (arc["pin"], arc["related_pin"], arc["timing_type"]) == key), None)
            if arc is None:
                arc = {"pin": key[0], "related_pin": key[1], "timing_type": key[2],
                       "sigma": {}, "omitted": {}}
                sigma["arcs"].append(arc)
            for table in definition.tables:
                if table in arc.get("sigma", {}) or table in arc["omitted"]:
                    continue
                rows = (liberty.left_out_key(cell_name, corner, key),
                        liberty.left_out_key(cell_name, corner, key, table))
                listed = [row for row in rows if row in pending_rows]
                if not listed:
                    hint = (f"leave {key[1]} out of --arcs" if chosen
                            else "name only the other arcs in --arcs")
                    _fail(RuntimeError(f"{cell_name} {key[1]} to {key[0]} {table} has no "
                                       f"statistics at {corner}; run urvary mc on it, {hint}, "
                                       f"or add a row {rows[1]} to signoff/pending"))
                arc["omitted"][table] = (f"no statistics, listed in signoff/pending, "
                                         f"{pending_rows[listed[0]]}")

        for arc in sigma["arcs"]:
            key = (arc["pin"], arc["related_pin"], arc["timing_type"])
            for table, reason in sorted(arc["omitted"].items()):
                click.echo(f"left out {cell_name} at {corner}: {key[1]} to {key[0]} {table} "
                           f"sigma, {reason}")
                rows = (liberty.left_out_key(cell_name, corner, key),
                        liberty.left_out_key(cell_name, corner, key, table))
                if not any(row in pending_rows for row in rows):
                    _fail(RuntimeError(f"{cell_name} {key[1]} to {key[0]} {table} sigma is left "
                                       f"out at {corner}; add a row {rows[1]} with the "
                                       f"measured error to signoff/pending"))

        for moments, target in ((False, folder), (True, folder / liberty.LVF_FOLDER)):
            try:
                text = liberty.write_cell_library(
                    header, base, sigma, opensta_constraint_alias=opensta_constraint_alias,
                    moments=moments, sigma_arcs=chosen)
            except (KeyError, ValueError) as error:
                _fail(error)
            liberty.write_file(target / f"{cell_name}.lib", text)
            click.echo(f"wrote {target / f'{cell_name}.lib'}")


# ----------------------------------------------------------------- budget ---


def _path_plan(build: Path, corner: str, design: Path, report: Path) -> tuple[list, list[str]]:
    """(lead, window) of each timed path, and where each came from."""
    from . import paths

    if report.is_file():
        try:
            entries = json.loads(report.read_text())["paths"]
            lates = [entry["opensta"]["normal"]["late_ns"] for entry in entries]
        except (ValueError, KeyError, TypeError) as error:
            _fail(RuntimeError(f"{report}: no OpenSTA late arrival per path ({error})"))
        if len(lates) != len(paths.PATHS):
            _fail(RuntimeError(f"{report} holds {len(lates)} paths, urvary path runs "
                               f"{len(paths.PATHS)}"))
        windows = [budget.path_window(late) for late in lates]
        notes = [f"windows {', '.join(f'{window * 1e9:g}' for window in windows)} ns from "
                 f"the OpenSTA late arrivals in {report}"]
    else:
        windows = [budget.PATH_WINDOW] * len(paths.PATHS)
        notes = [f"window {budget.PATH_WINDOW * 1e9:g} ns per path by default, as {report} "
                 f"is missing"]

    # each path's own export where one is built, else two clock periods
    sdc = design / f"{design.name}.sdc"
    found = re.search(r"create_clock\b.*-period\s+(\S+)",
                      sdc.read_text() if sdc.is_file() else "")
    timed = []
    for path_args, window in zip(paths.PATHS, windows):
        exported = build / "paths" / corner / paths.path_folder(path_args) / "path_1.sp"
        if exported.is_file():
            lead = budget.launch_lead(exported.read_text(), "rise", window)
            notes.append(f"launch edge ends at {lead * 1e9:g} ns in {exported}")
        elif found:
            lead = 2 * min(float(found.group(1)) * 1e-9, window)
            notes.append(f"launch edge taken at {lead * 1e9:g} ns, two clock periods of "
                         f"{sdc} of at most the window, as {exported} is not built")
        else:
            _fail(RuntimeError(f"no exported path in {exported.parent} and no clock period "
                               f"in {sdc}"))
        timed.append((lead, window))
    return timed, notes


def _pilot_first(context, corner: str, cells, grid_path: Path) -> tuple[list, float]:
    """Run urvary pilot on the cells that the coarse grid file lacks.

    Gives those cells and the ngspice processor time of the pilot, s.
    """
    if grid_path.is_file():
        held = _grid_file(grid_path, corner)["cells"]
        missing = [cell_name for cell_name in cells if cell_name not in held]
        reason = f"{grid_path} holds no coarse grids of {' '.join(missing)}"
    else:
        missing, reason = list(cells), f"{grid_path} is missing"
    if not missing:
        return [], 0.0

    click.echo(f"{reason}, so urvary pilot runs first")
    start, used = time.monotonic(), budget.child_seconds()
    context.invoke(pilot_command, corner=corner, grid_path=str(grid_path), cells=tuple(missing))
    wall, used = time.monotonic() - start, budget.child_seconds() - used
    click.echo(f"pilot of {' '.join(missing)}: {wall:.1f} s wall, {used / 3600:.2f} "
               f"core-hours of ngspice")
    return missing, used


def _dry_run(context, corner: str, samples: int | None, cells, workers: int | None,
             path_result: Path, grid_path: Path):
    from . import paths

    build = context.obj["build"]
    vdd, temp = _corner(corner)
    if corner not in LIBRARY_SAMPLES:
        _fail(RuntimeError(f"no library sample count for {corner}"))
    samples = LIBRARY_SAMPLES[corner] if samples is None else samples
    workers = workers or spice.default_jobs()
    design = Path("designs/pipeline")
    ops = _ops(build, corner)
    # last nominal run, lead probe and capacitance run included
    probes = len({vdd, nominal.REFERENCE_VDD})
    previous = {}
    for cell_name in cells:
        try:
            refinement = nominal.load(build, corner, cell_name).get("refinement", [])
        except FileNotFoundError as error:
            _fail(error)
        previous[cell_name] = sum(entry["simulated"] for entry in refinement) + probes + 1
    try:
        budget.check_samples(samples)
        for cell_name in cells:
            for stage in ("nominal", "mc"):
                budget.cost(corner, stage, cell_name)
        for label in budget.path_labels(design.name, len(paths.PATHS)):
            budget.cost(corner, "path", label)
    except budget.BudgetError as error:
        _fail(error)
    path_plan, path_notes = _path_plan(build, corner, design, path_result)

    piloted, used = _pilot_first(context, corner, cells, grid_path)
    record = _grid_file(grid_path, corner)
    try:
        result = budget.plan(corner, vdd, temp, list(cells), build, ops, samples, path_plan,
                             record, grid_path, design.name)
    except (budget.BudgetError, coarse.GridError, kit.KitError, spice.SpiceError, ValueError,
            KeyError, OSError) as error:
        _fail(error)

    click.echo(f"dry run of {corner}, {samples} library samples on the coarse grids of "
               f"{grid_path}; nothing more is simulated")
    click.echo(f"{'stage':<8} {'cell':<26} {'decks':>7} {'transients':>11} {'steps':>14} "
               f"{'core-hours':>10}")
    for row in result["rows"]:
        click.echo(f"{row.stage:<8} {row.name:<26} {row.count.decks:>7,} "
                   f"{row.count.transients:>11,} {row.count.steps:>14,} "
                   f"{row.seconds / 3600:>10.2f}")
    total = sum((row.count for row in result["rows"]), spice.Count())
    click.echo(f"{'total':<8} {'':<26} {total.decks:>7,} {total.transients:>11,} "
               f"{total.steps:>14,} {result['seconds'] / 3600:>10.2f}")
    click.echo(f"pilot: the first {coarse.PILOT_SAMPLES} dies on every nominal point, and "
               f"the mismatch-free deck that the library and the rerun read from the cache")
    click.echo(f"library: the other {samples - coarse.PILOT_SAMPLES} dies on the coarse grids")
    if piloted:
        counted = sum(row.seconds for row in result["rows"]
                      if row.stage == "pilot" and row.name in piloted)
        click.echo(f"pilot of this dry run: {used / 3600:.2f} core-hours of ngspice measured, "
                   f"{counted / 3600:.2f} counted (decks found in the cache take no time)")
    click.echo(f"wall time with {workers} ngspice worker{'s' if workers > 1 else ''}: "
               f"{result['seconds'] / 3600 / workers:.2f} h, with every worker kept busy")

    limit = budget.budget_seconds()
    click.echo(f"budget of {corner}: {budget.BUDGET_HOURS:g} h on {budget.BUDGET_CORES} cores, "
               f"{limit / 3600:g} core-hours")
    click.echo(f"{'library samples':>15} {'core-hours':>10}  budget")
    for count, seconds in sorted(result["totals"].items()):
        verdict = "fits" if seconds <= limit else "over"
        click.echo(f"{count:>15} {seconds / 3600:>10.2f}  {verdict}")
    chosen = budget.library_samples(result["totals"], limit)
    click.echo(f"library samples that fit: {chosen if chosen else 'none'} "
               f"(at least {min(budget.LIBRARY_CHOICES)}, {max(budget.LIBRARY_CHOICES)} "
               f"where it fits)")

    click.echo("not counted, as they are known only when they run:")
    first = {row.name: row.count.transients for row in result["rows"] if row.stage == "nominal"}
    for cell_name in cells:
        click.echo(f"  nominal {cell_name}: points added by refinement after the first round "
                   f"(the last run had {previous[cell_name]:,} transients, "
                   f"{previous[cell_name] - first[cell_name]:,} of them added)")
    for cell_name, retry in result["retries"].items():
        text = (f"  retry {cell_name}: a die run again whole with a "
                f"{montecarlo.WINDOW_RETRY}x window after a failed measurement adds "
                f"{retry['library'].count.steps:,} steps, "
                f"{retry['library'].seconds / 3600:.3f} core-hours (a pilot die "
                f"{retry['pilot'].count.steps:,} steps, "
                f"{retry['pilot'].seconds / 3600:.3f} core-hours)")
        stats = build / "stats" / corner / f"{cell_name}.json"
        if stats.is_file():
            record = json.loads(stats.read_text())
            text += (f"; the last library run ran {len(record['retried_samples'])} of its "
                     f"{record['samples']} samples again")
        click.echo(text)
    click.echo(f"  mismatch-free decks: each runs again with a {montecarlo.WINDOW_RETRY}x "
               f"window after a failed measurement")
    click.echo(f"  path: runs again with a {montecarlo.WINDOW_RETRY}x window; "
               f"{len(path_plan)} path, " + "; ".join(path_notes))
    if result["totals"][samples] > limit:
        click.echo(f"FAIL {samples} library samples need "
                   f"{result['totals'][samples] / 3600:.2f} core-hours, over the budget")
        sys.exit(1)


def _path_forms(corner: str) -> tuple[dict, dict]:
    """The written Liberty of both forms that timed paths read, and their folders."""
    from . import liberty

    released = Path("lib") / kit.LIBRARY / corner
    folders = {"normal": released, "skew_normal": released / liberty.LVF_FOLDER}
    return {mode: sorted(where.glob("*.lib")) for mode, where in folders.items()}, folders


def _check_path_forms(forms: dict, folders: dict) -> None:
    from . import paths

    for mode, files in forms.items():
        if not files:
            raise paths.PathError(f"no Liberty for {mode} mode in {folders[mode]}")
    if [path.name for path in forms["normal"]] != [path.name for path in forms["skew_normal"]]:
        raise paths.PathError("the released and LVF forms hold different cells")


def _path_conditions(build: Path, corner: str, vdd: float, temp: float):
    """Conditions of a path run by seed; None is the mismatch-free nominal run."""
    from . import paths

    header = kit.load_header(build)

    def conditions_of(seed):
        models = build / "kit" / ("models_tt.spice" if seed is None else "models_tt_mm.spice")
        return measure.Conditions.from_header(header, corner, vdd, temp, models, paths.STEP,
                                              seed)
    return conditions_of


def _time_and_fit(build: Path, corner: str, stage: str, name: str, decks, note: str = ""):
    """Time decks one at a time, fit their cost and print it as a row of the cost table."""
    rows = budget.time_decks(decks, build)
    price = budget.fit([(count, used) for count, used, _ in rows])
    for count, used, wall in rows:
        click.echo(f"{stage:<8} {name} {count.transients:>4} transients "
                   f"{count.steps:>8,} steps {used:>7.2f} s ngspice "
                   f"({wall:.2f} s wall), fit "
                   f"{budget.core_seconds(count, price):>7.2f} s")
    click.echo(f'    ("{corner}", "{stage}", "{name}"): '
               f"Cost({price.start:.3f}, {price.step:.4e}),{note}")


def _calibrate_paths(build: Path, corner: str, vdd: float, temp: float) -> None:
    """Time each timed path's decks one at a time and fit each path's cost."""
    from . import paths

    design = Path("designs/pipeline")
    top = design.name
    forms, folders = _path_forms(corner)
    netlist = build / top / "mapped.v"
    folder = build / "paths" / corner
    try:
        _check_path_forms(forms, folders)
        if not netlist.is_file():
            raise paths.PathError(f"{netlist} missing: run urvary ops first")
        conditions_of = _path_conditions(build, corner, vdd, temp)
        cells = paths.write_core_wrapper(
            [build / "extracted" / f"{name}.spice" for name in ALL_CELLS], folder / "cells.spice")
        labels = budget.path_labels(top, len(paths.PATHS))
        for label, path_args in zip(labels, paths.PATHS):
            where = folder / paths.path_folder(path_args)
            figures = paths.sta_figures(forms, netlist, design / f"{top}.sdc", top, where,
                                        path_args, cells, build / "kit" / "models_tt.spice")
            exported = paths.parse_export(Path(figures["spice"]).read_text(), where)
            window = budget.path_window(figures["normal"]["late_ns"])
            decks = budget.path_calibration_decks(exported, figures, conditions_of, window)
            _time_and_fit(build, corner, "path", label, decks, "  # " + " ".join(path_args))
    except (paths.PathError, budget.BudgetError, kit.KitError, spice.SpiceError,
            OSError) as error:
        _fail(error)


@main.command("calibrate")
@click.option("--corner", default="tt_025C_1v80")
@click.option("--paths", "timed_paths", is_flag=True,
              help="Time the decks of each timed path instead of the cells' decks.")
@click.argument("cells", nargs=-1)
@click.pass_context
def calibrate_command(context, corner, timed_paths, cells):
    """Time nominal and Monte Carlo decks one at a time and fit their cost."""
    build = context.obj["build"]
    vdd, temp = _corner(corner)
    if timed_paths:
        if cells:
            raise click.UsageError("--paths times the timed paths: give no cells")
        _calibrate_paths(build, corner, vdd, temp)
        return
    for cell_name in cells or DEFAULT_CELLS:
        try:
            chosen = budget.calibration_decks(cell_name, corner, vdd, temp, build)
            for stage, decks in chosen.items():
                _time_and_fit(build, corner, stage, cell_name, decks)
        except (budget.BudgetError, kit.KitError, spice.SpiceError, ValueError,
                OSError) as error:
            _fail(error)


@main.command("run")
@click.option("--corner", default="tt_025C_1v80")
@click.option("--samples", default=None, type=int,
              help="Samples (default the corner's library count).")
@click.option("--dry-run", "dry_run", is_flag=True,
              help="Count every deck, transient and step and predict core-hours; "
                   "simulate nothing.")
@click.option("--workers", default=None, type=int,
              help="Workers for the dry run's wall time (default URVARY_JOBS or the cores).")
@click.option("--path-result", "path_result", default=None, type=click.Path(dir_okay=False),
              help="Path result whose OpenSTA arrivals set the dry run's path windows "
                   "(default reports/path/CORNER.json).")
@click.option("--grid", "grid_path", default=None, type=click.Path(dir_okay=False),
              help="Coarse grid file (default reports/grid/CORNER.json); the dry run runs "
                   "urvary pilot first on the cells that it lacks.")
@click.argument("cells", nargs=-1)
@click.pass_context
def run_command(context, corner, samples, dry_run, workers, path_result, grid_path, cells):
    """Kit, nominal, operating points, Monte Carlo and Liberty in turn."""
    _check_samples(samples)
    cells = cells or DEFAULT_CELLS
    if dry_run:
        _dry_run(context, corner, samples, cells, workers,
                 Path(path_result) if path_result else Path("reports/path") / f"{corner}.json",
                 Path(grid_path) if grid_path else Path("reports/grid") / f"{corner}.json")
        return
    if workers is not None or path_result is not None:
        raise click.UsageError("--workers and --path-result need --dry-run")
    context.invoke(kit_command)
    for cell_name in cells:
        if not (context.obj["build"] / "extracted" / f"{cell_name}.spice").is_file():
            context.invoke(extract_command, cells=cells)
            break
    context.invoke(nominal_command, corner=corner, cells=cells)
    context.invoke(ops_command, corner=corner, design="designs/pipeline")
    context.invoke(mc_command, corner=corner, samples=samples,
                   seed_base=montecarlo.SEED_BASE, report=None, arcs="", grid_path=grid_path,
                   cells=cells)
    context.invoke(liberty_command, corner=corner, out=None, opensta_constraint_alias=False,
                   from_report=None, cells=cells)


@main.command("release")
@click.option("--corner", default="tt_025C_1v80")
@click.pass_context
def release_command(context, corner):
    """Copy the built Liberty of a corner, both forms, to lib/ and its report to reports/."""
    from .liberty import LVF_FOLDER

    changed = _changes_under("urvary")
    if changed:
        _fail(RuntimeError(f"uncommitted changes under urvary/ ({changed[0]}"
                           f"{f' and {len(changed) - 1} more' if len(changed) > 1 else ''}): "
                           f"commit them, then run the release again"))
    source = context.obj["build"] / "lib" / kit.LIBRARY / corner
    target = Path("lib") / kit.LIBRARY / corner
    forms = {folder: kit.step_files(source / folder, "*.lib", "liberty")
             for folder in ("", LVF_FOLDER)}

    report = kit.step_file(context.obj["build"] / "reports" / "sigma" / f"{corner}.csv", "mc")

    # one point's samples for the hand check of early and late sigma
    stats_folder = context.obj["build"] / "stats" / corner
    cell_name, related_pin, table = CHECK_POINT
    result = kit.load_step(stats_folder / f"{cell_name}.json", "mc")
    samples = kit.step_file(stats_folder / f"{cell_name}.samples.json", "mc")
    try:
        point = montecarlo.check_point(result, json.loads(samples.read_text()), related_pin,
                                       table)
    except (OSError, ValueError) as error:
        _fail(error)

    for folder, files in forms.items():
        (target / folder).mkdir(parents=True, exist_ok=True)
        for path in files:
            shutil.copyfile(path, target / folder / path.name)
            click.echo(f"copied {path} to {target / folder / path.name}")
    # the Monte Carlo report behind the copied sigma
    Path("reports/sigma").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(report, Path("reports/sigma") / report.name)
    click.echo(f"copied {report} to {Path('reports/sigma') / report.name}")
    path = Path("reports/sigma") / f"{corner}.point.json"
    path.write_text(json.dumps(point, indent=1) + "\n")
    click.echo(f"wrote {path}: {cell_name} {related_pin} {table} at slew "
               f"{point['slew_ns']:.5g} ns, load {point['load_pf']:.5g} pF")


@main.command("path")
@click.option("--corner", default="tt_025C_1v80")
@click.option("--samples", default=None, type=int, help="Samples (default 1000).")
@click.option("--seed-base", default=None, type=int, help="First seed (default 9000).")
@click.option("--design", default="designs/pipeline", type=click.Path(file_okay=False))
@click.option("--netlist", default=None, type=click.Path(dir_okay=False),
              help="Mapped netlist (default BUILD/DESIGN/mapped.v).")
@click.option("--write", "write", default=None, type=click.Path(dir_okay=False),
              help="Write the result with its run record here (reports/path/CORNER.json "
                   "when committed).")
@click.option("--write-sample", "write_sample", default=None, type=click.Path(dir_okay=False),
              help="Write the result without date, commit or time, byte for byte the same "
                   "on the same inputs (the CI copy).")
@click.option("--check-committed", "committed", default=None, type=click.Path(dir_okay=False),
              help="Judge this committed result against OpenSTA on the current Liberty.")
@click.option("--no-simulate", is_flag=True,
              help="Run OpenSTA only and judge the committed result (needs --check-committed).")
@click.option("--no-gate", is_flag=True,
              help="Print the fresh run's gates without failing on a miss.")
@click.pass_context
def path_command(context, corner, samples, seed_base, design, netlist, write, write_sample,
                 committed, no_simulate, no_gate):
    """Timed paths in ngspice against OpenSTA's early and late arrival, both POCV modes."""
    from . import paths

    _check_samples(samples)
    build = context.obj["build"]
    vdd, temp = _corner(corner)
    if no_simulate and not committed:
        raise click.UsageError("--no-simulate judges a committed result: give --check-committed")
    if no_simulate and (write or write_sample or samples is not None or seed_base is not None
                        or no_gate):
        raise click.UsageError("--no-simulate runs no samples: leave out --samples, "
                               "--seed-base, --write, --write-sample and --no-gate")
    samples = paths.SAMPLES if samples is None else samples
    seed_base = paths.SEED_BASE if seed_base is None else seed_base
    top = Path(design).name
    netlist = Path(netlist) if netlist else build / top / "mapped.v"
    forms, folders = _path_forms(corner)
    folder = build / "paths" / corner

    def refuse(reason):
        click.echo(f"FAIL {reason}")
        sys.exit(1)

    record = None
    if committed:
        try:
            record = paths.read_result(Path(committed))
        except paths.PathError as error:
            refuse(error)

    try:
        _check_path_forms(forms, folders)
        if not netlist.is_file():
            raise paths.PathError(f"{netlist} missing: run urvary ops first")
        libraries = forms["normal"] + forms["skew_normal"]
        hashes = paths.file_hashes(libraries)
        try:
            liberty_samples = _library_samples(libraries)
        except click.ClickException as error:
            raise paths.PathError(error.message) from None
        sdc = Path(design) / f"{top}.sdc"
        figures, simulated = [], []
        with _step(f"path {corner}, {len(paths.PATHS)} paths, "
                   f"{'OpenSTA only' if no_simulate else f'{samples} samples'}"):
            if not no_simulate:
                conditions_of = _path_conditions(build, corner, vdd, temp)
                cells = paths.write_core_wrapper(
                    [build / "extracted" / f"{name}.spice" for name in ALL_CELLS],
                    folder / "cells.spice")
            for path_args in paths.PATHS:
                where = folder / paths.path_folder(path_args)
                if no_simulate:
                    figures.append(paths.sta_figures(forms, netlist, sdc, top, where, path_args))
                    continue
                figures.append(paths.sta_figures(forms, netlist, sdc, top, where, path_args,
                                                 cells, build / "kit" / "models_tt.spice"))
                exported = paths.parse_export(Path(figures[-1]["spice"]).read_text(), where)
                simulated.append(paths.simulate(exported, figures[-1], conditions_of, build,
                                                samples, seed_base))
    except (paths.PathError, spice.SpiceError, kit.KitError) as error:
        if committed and no_simulate:
            refuse(f"committed {committed} not judged: {error}")
        _fail(error)

    missed = False
    if not no_simulate:
        counts = (liberty_samples, samples)
        try:
            entries = [paths.path_entry(item, run, counts)
                       for item, run in zip(figures, simulated)]
        except paths.PathError as error:
            _fail(error)
        command = f"urvary path --corner {corner} --samples {samples} --seed-base {seed_base}"
        for entry, run in zip(entries, simulated):
            click.echo(paths.header_line(entry["name"], entry["opensta"], entry["ngspice"],
                                         samples, run["retried"]))
            for line in paths.stage_lines(entry["name"], entry):
                click.echo(line)
            for item in entry["gates"]:
                click.echo(paths.gate_line(entry["name"], item))
            for item in entry["finding"]:
                click.echo(paths.finding_line(entry["name"], item))
        gates = [item for entry in entries for item in entry["gates"]]
        click.echo(paths.total_line(gates, counts))
        missed = any(not item["pass"] for item in gates)
        if missed and no_gate:
            click.echo("not a gate (--no-gate): the misses above do not set the exit status")
            missed = False
        settings = {"corner": corner, "samples": samples, "seed_base": seed_base,
                    "paths": [list(args) for args in paths.PATHS], "step": paths.STEP}
        for target, run in ((write, run_record(command, settings)), (write_sample, None)):
            if target:
                paths.write_result(paths.result_record(command, corner, entries, samples,
                                                       seed_base, hashes, liberty_samples, run),
                                   Path(target))
                click.echo(f"wrote {target}")

    if record is not None:
        click.echo(f"committed {committed}: {record['samples']} samples, seeds "
                   f"{record['seeds'][0]} to {record['seeds'][1]}, against OpenSTA on the "
                   f"current Liberty")
        try:
            reasons, judged = paths.check_committed(record, corner, hashes, figures,
                                                    liberty_samples)
        except paths.PathError as error:
            refuse(f"committed {committed} not judged: {error}")
        gates = []
        for entry in judged:
            click.echo(paths.header_line(entry["name"], entry["opensta"], entry["samples"],
                                         record["samples"]))
            for item in entry["gates"]:
                click.echo(paths.gate_line(entry["name"], item))
            for item in entry["finding"]:
                click.echo(paths.finding_line(entry["name"], item))
            gates += entry["gates"]
        click.echo(paths.total_line(gates, (liberty_samples, record["samples"])))
        for reason in reasons:
            click.echo(f"FAIL committed {committed}: {reason}")
        if reasons or any(not item["pass"] for item in gates):
            missed = True
    if missed:
        sys.exit(1)


if __name__ == "__main__":
    sys.exit(main())
