"""The out folder's record of its slice arrays, and whole-or-nothing writes."""

import hashlib
import json
from pathlib import Path

from .. import ROOT
from .arrays import view_paths
from .description import SliceError, shown

FILE = "manifest.json"
FIELDS = {"name": str, "module": str, "sources": dict, "entry": str}


def files(out, name, module):
    return [out / path for path in view_paths(name, module)]


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError:
        return ""


def sources(array):
    """The description and its rows' files, each with the digest of its content."""
    return {shown(path): digest(path) for path in (array.path, *(row.path for row in array.rows))}


def _valid(item):
    if not isinstance(item, dict):
        return False
    return not item or set(item) == set(FIELDS) and all(isinstance(item[key], kind) for key, kind in FIELDS.items())


def read(folder):
    """Each description built into this folder, as shown, with its array's record.

    The record of a description whose views were cleared, and not built since, is empty."""
    path = folder / FILE
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        return {}
    except (OSError, ValueError) as reason:
        raise SliceError(f"{path}: not a record of slice arrays ({reason}), so their views cannot be "
                         "cleared (make clean starts afresh)") from None
    if not isinstance(record, dict) or not all(_valid(item) for item in record.values()):
        raise SliceError(f"{path}: not a record of slice arrays, so their views cannot be cleared "
                         "(make clean starts afresh)")
    return record


def save(folder, record):
    replace_all({folder / FILE: json.dumps(record, indent=1, sort_keys=True) + "\n"})


def current(out, item):
    """The array has all its files, and its description and rows are as they were when it was built."""
    if not item:
        return False
    if not all(path.is_file() for path in files(out, item["name"], item["module"])):
        return False
    return all(value and digest(Path(ROOT, key)) == value for key, value in item["sources"].items())


def replace_all(contents):
    """Write each file under a temporary name, then rename them all, so a failed write leaves none of them.

    A content is the file's text, or a function that writes the file at the path it is given."""
    parts, renamed = {}, []
    try:
        for path, content in contents.items():
            parts[path] = part = path.with_name(path.name + ".part")
            path.parent.mkdir(parents=True, exist_ok=True)
            if isinstance(content, str):
                part.write_text(content)
            else:
                content(part)
        for path, part in parts.items():
            part.replace(path)
            renamed.append(path)
    except BaseException:
        for path in renamed:
            path.unlink(missing_ok=True)
        raise
    finally:
        for part in parts.values():
            if part.is_file():
                part.unlink()
