import csv
from pathlib import Path

from gale.jsonfile import read_checked


class ReleaseError(Exception):
    pass


def _json(path):
    return read_checked(path, lambda data, source: None, ReleaseError)


def _field(data, key, path):
    if not isinstance(data, dict) or key not in data:
        raise ReleaseError(f"{path}: no '{key}'")
    return data[key]


def worst_by(path, column, describe):
    """Per value of column: entries judged, entries failed, and the worst share of the bound with its entry,
    described by describe(row)."""
    path = Path(path)
    if not path.exists():
        raise ReleaseError(f"{path} is missing")
    kinds = {}
    with path.open() as handle:
        for number, row in enumerate(csv.DictReader(handle), start=2):
            try:
                kind = row[column]
                share = float(row["bound"]) if row["bound"] else None
                text = describe(row)
            except (KeyError, TypeError, ValueError):
                raise ReleaseError(f"{path}:{number}: garbled row") from None
            entry = kinds.setdefault(kind, {"points": 0, "failed": 0, "worst": None})
            entry["points"] += 1
            entry["failed"] += bool(row["failed"])
            if share is not None and (entry["worst"] is None or share > entry["worst"][0]):
                entry["worst"] = (share, text)
    if not kinds:
        raise ReleaseError(f"{path} holds no points")
    return kinds


def unseen_worst(path):
    return worst_by(path, "load", lambda row: f"{row['cell']} {row['input']} vector {row['vector']} "
                                              f"{row['quantity']} at {row['slew']} ns, {1e3 * float(row['cap']):.4g} fF")


def scan_worst(path):
    """The disable scan per source, the model on each load kind or the Liberty."""
    return worst_by(path, "source", lambda row: f"{row['cell']} {row['input']} {row['load'] or 'table'} "
                                                f"{row['quantity']} at {row['slew']} ns")


def summary(build, corner, commit, rows, signoff_report):
    """The release summary, as lines of Markdown, from the reports of the steps of make release. rows: the keys
    of signoff/pending."""
    reports = Path(build) / "reports"
    run = _json(reports / f"run_{corner}.json")
    cells = _field(run, "cells", "run summary")
    seconds = _field(run, "core_seconds", "run summary")
    chain = _field(run, "longest_chain", "run summary")
    failures = _field(run, "failures", "run summary")
    unseen = unseen_worst(reports / f"unseen_{corner}.csv")
    scan = scan_worst(reports / f"disable_scan_{corner}.csv")
    paths = _json(reports / f"paths_{corner}.json")
    peer = _json(reports / "arcs_vs_charlib.json")
    verdict = _field(_json(signoff_report), "verdict", signoff_report)

    inside = [cell for cell, data in cells.items() if data["in_library"]]
    outside = [f"{cell} ({data['left_out']})" for cell, data in cells.items() if not data["in_library"]]
    partial = [cell for cell, data in cells.items() if data["active_not_built"]]
    lines = [f"# Release build at {corner}", "",
             f"Built by `make release` at commit {commit}. signoff/pending holds {len(rows)} rows, "
             f"{'so this build is not a release' if rows else 'none'}.", "",
             "| step | result |", "|---|---|",
             f"| characterisation | {len(cells)} cells, {len(inside)} in the library"
             f"{', left out: ' + '; '.join(outside) if outside else ''}. "
             f"{'Every vector on every load kind' if not partial else 'Groups off the active loads in ' + ', '.join(partial)}"
             f"{'. Failed: ' + ', '.join(failures) if failures else ''} |",
             f"| jobs | {_field(run, 'wall_seconds', 'run summary'):.0f} s, "
             + ", ".join(f"{job} {value:.0f}" for job, value in sorted(seconds.items()))
             + f" core-seconds. Longest chain: {chain['bench']} ({chain['bench_seconds']:.0f} s), the fit of "
             f"{', '.join(chain['group'])} ({chain['fit_seconds']:.0f} s) and its Liberty "
             f"({chain['liberty_seconds']:.0f} s) |"]
    for load, entry in sorted(unseen.items()):
        worst = f"{entry['worst'][0]:.2f} of the bound ({entry['worst'][1]})" if entry["worst"] else "none judged"
        lines.append(f"| unseen points, {load} load | {entry['points']} entries judged (a delay or slew each), "
                     f"{entry['failed']} failed, worst {worst} |")
    for source, entry in sorted(scan.items()):
        worst = f"{entry['worst'][0]:.2f} of the bound ({entry['worst'][1]})" if entry["worst"] else "none judged"
        lines.append(f"| disable scan, {source} | {entry['points']} entries judged, {entry['failed']} failed, "
                     f"worst {worst} |")
    for name, design in sorted(_field(paths, "designs", "paths summary").items()):
        worst = design["worst"]
        lines.append(f"| paths, {name} | {design['paths']} paths, "
                     f"{'worst ' + f'{worst[1]:+.2f} % ({worst[0]})' if worst else 'none timed'} |")
    lines.append(f"| paths, failures | {len(_field(paths, 'failures', 'paths summary'))} |")
    lines.append(f"| CharLib arc diff | {len(peer['cells']) - len(peer['failed'])} of {len(peer['cells'])} cells "
                 f"compared{', no Liberty from CharLib for ' + ', '.join(peer['failed']) if peer['failed'] else ''} |")
    lines.append(f"| signoff | SIGNOFF {verdict} |")
    return lines
