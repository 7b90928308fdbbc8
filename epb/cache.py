"""Logs of earlier ngspice runs, keyed by the content of everything a deck reads."""

import hashlib
import os
import re
import tempfile
from pathlib import Path

FORMAT = "epb-ngspice-cache 1"
INCLUDE = re.compile(r"^([ \t]*\.(include|inc|lib)[ \t]+)(\"[^\"]*\"|'[^']*'|\S+)([ \t]+\S+)?", re.I | re.M)
OSDI = re.compile(r"^[ \t]*osdi[ \t]+(\"[^\"]*\"|'[^']*'|\S+)", re.I | re.M)


class CacheError(Exception):
    pass


def _unquote(text):
    return text[1:-1] if text[:1] in "'\"" and text[-1:] == text[:1] else text


# file digests

_installed = {}


def _read(path):
    try:
        return Path(path).read_bytes()
    except OSError as error:
        raise CacheError(f"cannot read {path}: {error.strerror or error}") from None


def installed_digest(path):
    """Digest of a program or OSDI model, held while its size and time stamp stay the same.

    Netlists are hashed afresh for every key instead, because a file rewritten within the
    file system's time stamp resolution keeps its stamp.
    """
    path = Path(path).resolve()
    try:
        status = path.stat()
    except OSError as error:
        raise CacheError(f"cannot read {path}: {error.strerror or error}") from None
    stamp = (status.st_size, status.st_mtime_ns, status.st_ino)
    held = _installed.get(path)
    if held is None or held[0] != stamp:
        held = _installed[path] = (stamp, hashlib.sha256(_read(path)).hexdigest())
    return held[1]


def netlist_digest(path, known=None, seen=()):
    """Digest of a netlist or model file together with every file that it includes."""
    path = Path(path).resolve()
    known = {} if known is None else known
    if path in seen:
        raise CacheError(f"{path} includes itself")
    if path in known:
        return known[path]
    data = _read(path)
    digest = hashlib.sha256(data)
    included = []
    for match in INCLUDE.finditer(data.decode(errors="replace")):
        # a .lib line with one word opens a section, with two it names a file
        if match.group(2).lower() == "lib" and not match.group(4):
            continue
        name = Path(_unquote(match.group(3)))
        name = name if name.is_absolute() else path.parent / name
        if name not in included:
            included.append(name)
    for name in included:
        digest.update(netlist_digest(name, known, (*seen, path)).encode())
    known[path] = digest.hexdigest()
    return known[path]


# keys

def deck_key(deck, folder, spiceinit, environment, ngspice):
    """Key of one run: the deck with every included file replaced by its digest, the
    .spiceinit with the OSDI models it loads, and the ngspice binary."""
    folder = Path(folder)
    known = {}

    def included(match):
        if match.group(2).lower() == "lib" and not match.group(4):
            return match.group(0)
        name = Path(_unquote(match.group(3)))
        path = name if name.is_absolute() else folder / name
        return f"{match.group(1)}sha256:{netlist_digest(path, known)}{match.group(4) or ''}"

    key = hashlib.sha256(f"{FORMAT}\n".encode())
    key.update(f"ngspice {installed_digest(ngspice)}\n".encode())
    key.update(spiceinit.encode())
    for match in OSDI.finditer(spiceinit):
        name = _unquote(match.group(1))
        for variable in ("PDK_ROOT", "PDK"):
            name = name.replace(f"${variable}", environment.get(variable, ""))
        key.update(f"osdi {installed_digest(name)}\n".encode())
    key.update(INCLUDE.sub(included, deck).encode())
    return key.hexdigest()


# entries

def entry_path(cache, key):
    return Path(cache) / key[:2] / f"{key}.log"


def load(cache, key):
    """The log held under key, or None. A damaged entry is an error, not a miss."""
    path = entry_path(cache, key)
    if not path.is_file():
        return None
    with open(path, encoding="utf-8", errors="replace", newline="") as entry:
        header, _, log = entry.read().partition("\n")
    if header != f"{FORMAT} {key} {hashlib.sha256(log.encode()).hexdigest()}":
        raise CacheError(f"{path} is damaged; delete it or run without the cache")
    return log


def store(cache, key, log):
    path = entry_path(cache, key)
    path.parent.mkdir(parents=True, exist_ok=True)
    body = f"{FORMAT} {key} {hashlib.sha256(log.encode()).hexdigest()}\n{log}"
    # written whole and renamed, because the pool's workers share the folder
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".entry-")
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="") as out:
            out.write(body)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
