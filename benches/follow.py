#!/usr/bin/env python3
"""Run a command and follow its bench logs"""
import subprocess
import sys
import time
from pathlib import Path

POLL_S = 2.0


def new_lines(logs, folder):
    """Lines added to each command.log under folder since the last call, with its point's name."""
    out = []
    for path in sorted(folder.glob("**/command.log")):
        try:
            inode = path.stat().st_ino
            text = path.read_text(errors="replace")
        except OSError:
            continue
        # a log written again (a new run) is read from its start
        head = text[:64]
        known, seen = logs.get(path, ((inode, head), 0))
        if known[0] != inode or not text.startswith(known[1][:len(head)]) or len(text) < seen:
            seen = 0
        # keep a partial last line for the next poll
        end = text.rfind("\n") + 1
        for line in text[seen:end].splitlines():
            out.append(f"[{path.parent.name}] {line}")
        logs[path] = ((inode, head), max(seen, end))
    return out


def main(argv):
    if len(argv) < 3 or argv[1] != "--":
        print("usage: follow.py RUN_FOLDER -- COMMAND ...", file=sys.stderr)
        return 2
    folder, command = Path(argv[0]), argv[2:]
    # skip what an earlier run left, then start the command and print each point's log as it grows
    logs = {}
    new_lines(logs, folder)
    process = subprocess.Popen(command)
    while process.poll() is None:
        time.sleep(POLL_S)
        for line in new_lines(logs, folder):
            print(line, flush=True)
    return process.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
