"""Records that a bench echoes into its ngspice log"""

import os
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LogError(ValueError):
    """A log that lacks its records or holds a garbled one."""


def run_log(folder=None):
    """Return the text of run.log in the folder, by default the bench's $SIGNOFF_DIR."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogError("no folder given and SIGNOFF_DIR is not set")
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise LogError(f"{path} does not exist")
    return path.read_text(errors="replace")


def records(text, tag, fields, expect=None):
    """Return the lines 'tag index value ...' as {index: [values]}, each with the given number of values.

    A line that starts with the tag and does not parse, an index given twice, or a count other than
    expect raises LogError.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 2 + fields or not words[1].isdigit() or not all(re.fullmatch(NUMBER, word) for word in words[2:]):
            raise LogError(f"line {number} is a garbled {tag} record: {line.strip()!r}")
        index = int(words[1])
        if index in found:
            raise LogError(f"line {number} gives {tag} {index} a second time")
        found[index] = [float(word) for word in words[2:]]
    if not found:
        raise LogError(f"the log holds no {tag} record")
    if expect is not None and len(found) != expect:
        raise LogError(f"the log holds {len(found)} {tag} records, not {expect}")
    if sorted(found) != list(range(min(found), min(found) + len(found))):
        raise LogError(f"the {tag} records skip an index: {sorted(found)}")
    return dict(sorted(found.items()))
