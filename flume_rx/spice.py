import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ERROR_LINE = re.compile(
    r"^\s*(?:error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*no such vector"
    r"|warning from checkvalid|.*cannot alter).*$", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r'^(\.include\s+)"?([^"\s]+)"?\s*$', re.IGNORECASE)


class RunError(Exception):
    pass


def prepare(source, deck, parameters=None, head=()):
    """Write source to deck with its includes made absolute, and after the title the files of head and parameters."""
    source = Path(source)
    if not source.is_file():
        raise RunError(f"{source}: no deck")
    lines = []
    for line in source.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            path = os.path.expandvars(match.group(2))
            if "$" in path:
                raise RunError(f"{source}: {match.group(2)} is not set")
            path = Path(path) if Path(path).is_absolute() else (source.parent / path).resolve()
            if not path.is_file():
                raise RunError(f"{source}: no file {path}")
            line = f'{match.group(1)}"{path}"'
        lines.append(line)
    if not lines:
        raise RunError(f"{source}: empty deck")
    if parameters:
        lines.insert(1, ".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    for path in reversed([Path(path) for path in head]):
        if not path.is_file():
            raise RunError(f"{source}: no file {path}")
        lines.insert(1, f'.include "{path.resolve()}"')
    deck = Path(deck)
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(deck):
    """Run one deck in its own folder and return its wall time in seconds."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    start = time.monotonic()
    try:
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                    stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise RunError(f"ngspice {deck.name}: {error}") from None
    seconds = time.monotonic() - start
    text = log.read_text(errors="replace")
    bad = ERROR_LINE.search(text)
    if status != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit status {status}"
        raise RunError(f"ngspice {deck.name}: {reason} (see {log})")
    return seconds


def simulate_all(decks, workers):
    """Run the decks side by side, at most workers at once; every run finishes before a failure is raised."""
    decks = list(decks)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, deck) for deck in decks]
    failures = [future.exception() for future in futures if future.exception()]
    if failures:
        raise failures[0]
    return [future.result() for future in futures]
