#!/usr/bin/env python3
"""One synthetic plan line of the run order test (tests/run_order.py):

    step.py TRACE SCRIPT NAME

Appends `start NAME` to TRACE, does what SCRIPT's line `NAME<TAB>ACTION[<TAB>ARG...]` says
(no such line: pass), appends `end NAME` and exits. Waits are bounded by a count of looks
(LOOKS, 0.05 s apart), never by a time limit:
  fail                exit 1
  after OTHER         wait until `end OTHER` is in TRACE, then pass (fail when it never is)
  after-fail OTHER    the same, then exit 1
  meet N PREFIX       wait until N lines whose names start with PREFIX have started (N lines
                      running at once), then pass; fail when they never do
  hang                look the whole count, then pass (a line the runner must kill)
"""
import os
import sys
import time

LOOKS = 200


def say(trace, text):
    fd = os.open(trace, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    os.write(fd, (text + "\n").encode())
    os.close(fd)


def wait(trace, ok):
    for _ in range(LOOKS):
        with open(trace) as f:
            if ok(f.read().splitlines()):
                return True
        time.sleep(0.05)
    return False


def main():
    trace, script, name = sys.argv[1:4]
    say(trace, f"start {name}")
    print(f"step {name}", flush=True)
    action = []
    with open(script) as f:
        for line in f:
            parts = line.rstrip("\n").split("\t")
            if parts[0] == name:
                action = parts[1:]
    rc = 0
    if action[:1] == ["fail"]:
        rc = 1
    elif action[:1] in (["after"], ["after-fail"]):
        if not wait(trace, lambda t: f"end {action[1]}" in t):
            print(f"step {name}: `end {action[1]}` never came")
            rc = 1
        elif action[0] == "after-fail":
            rc = 1
    elif action[:1] == ["meet"]:
        n, prefix = int(action[1]), action[2]
        if not wait(trace, lambda t: sum(1 for x in t if x.startswith(f"start {prefix}")) >= n):
            print(f"step {name}: fewer than {n} lines `{prefix}...` ran at once")
            rc = 1
    elif action[:1] == ["hang"]:
        wait(trace, lambda t: False)
    elif action:
        print(f"step {name}: unknown action {action}")
        rc = 2
    say(trace, f"end {name}")
    print(f"step {name}: exit {rc}", flush=True)
    return rc


if __name__ == "__main__":
    sys.exit(main())
