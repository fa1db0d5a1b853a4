import json
import os
from pathlib import Path


def write_checked(path, data, check, label):
    check(data, label)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # beside the target and renamed, so that a worker of another corner that writes the same cell's file never
    # leaves a reader half of it
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    partial.write_text(json.dumps(data, indent=2) + "\n")
    os.replace(partial, path)


def read_checked(path, check, error):
    """Read a JSON file and run its check; every failure raises `error` naming the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as problem:
        raise error(f"{path.name}: cannot read ({problem.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as problem:
        raise error(f"{path.name}: not valid JSON ({problem.msg} at line {problem.lineno})") from None
    check(data, path.name)
    return data
