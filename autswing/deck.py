"""Run one plain ngspice deck of bench/ in its own folder and print its figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from . import corners

ROOT = corners.ROOT
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURES = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"^\s*measure\b.*\bfailed", re.IGNORECASE),
    re.compile(r"\bfailed\b.*\bmeas", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
)
TIMEOUT = 3600


class DeckError(RuntimeError):
    pass


def design_init():
    """Folder of the start-up file of design runs, the same as signoff's."""
    folder = ROOT / "build" / "dev" / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ".spiceinit"
    text = corners.spiceinit()
    if not path.is_file() or path.read_text() != text:
        staged = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        staged.write_text(text)
        os.replace(staged, path)
    return folder


def environment():
    """ngspice's environment: signoff's own start-up file under signoff, else the same lines."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if "SIGNOFF_DIR" not in os.environ:
        env["SPICE_USERINIT_DIR"] = str(design_init())
    return env


def levels():
    """Hand-written levels above the leaf cells, and the generated channel."""
    paths = sorted((ROOT / "spice").glob("*.spice"))
    channel = ROOT / "build" / "channel" / "channel.spice"
    if channel.exists():
        paths.append(channel)
    return paths


def leaf_netlists():
    return sorted((ROOT / "build" / "netlist").glob("*.spice"))


def substitute(text, params):
    """Replace the deck's own '.param NAME=...' line for every NAME given."""
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=).*$", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise DeckError(f"deck has {count} '.param {name}=' lines, expected exactly one")
    return text


def with_cells(text):
    """The deck with the corner's models and the cell netlists included under its title line.

    The decks carry no includes of their own, so the three front-end decks also run unchanged
    under signoff, which supplies models and cells itself.
    """
    title, _, body = text.partition("\n")
    return f"{title}\n.include header.spice\n.include cells.spice\n{body}"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def check_log(text, may_fail=()):
    for line in text.splitlines():
        if any(name in line for name in may_fail):
            continue
        for pattern in FAILURES:
            if pattern.search(line):
                raise DeckError(f"ngspice: {line.strip()}")


def simulate(name, folder, env, timeout):
    """ngspice on one deck, its output in run.log; returns its own CPU seconds, exit code and time-out."""
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return usage.ru_utime + usage.ru_stime, process.returncode, expired.is_set()


def run(deck, folder, header, netlists, params=None, may_fail=(), timeout=TIMEOUT, extra=None):
    """Run DECK in FOLDER with the given model header and cell netlists; return its figures."""
    deck = Path(deck)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(header, folder / "header.spice")
    with open(folder / "cells.spice", "w") as handle:
        for path in netlists:
            handle.write(f".include {Path(path).resolve()}\n")
    for name, content in (extra or {}).items():
        (folder / name).write_text(content)
    text = with_cells(substitute(deck.read_text(), params or {}))
    (folder / deck.name).write_text(text)
    env = environment()
    seconds, code, timed_out = simulate(deck.name, folder, env, timeout)
    log = (folder / "run.log").read_text()
    with open(folder / "run.log", "a") as handle:
        handle.write(f"ngspice cpu {seconds:.2f} s\n")
    if timed_out:
        raise DeckError(f"{deck.name}: ngspice did not finish in {timeout} s")
    if code != 0:
        raise DeckError(f"{deck.name}: ngspice exit {code}, see {folder / 'run.log'}")
    check_log(log, may_fail)
    return figures(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_25C_1v80")
    parser.add_argument("--param", "-p", action="append", default=[], help="NAME=VALUE, replaces the deck's .param line")
    parser.add_argument("--seed", type=int, help="mismatch seed (turns mismatch on)")
    parser.add_argument("--tag", default="")
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)
    stem = Path(args.deck).stem + (f"-{args.tag}" if args.tag else "")
    folder = ROOT / "build" / "dev" / stem / args.corner
    folder.parent.mkdir(parents=True, exist_ok=True)
    header = folder.parent / f"{args.corner}.header.spice"
    header.write_text(corners.header(args.corner, args.seed))
    try:
        found = run(args.deck, folder, header, leaf_netlists() + levels(), params)
    except DeckError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"# run folder: {folder.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
