"""Bench run times of the last signoff run"""
import sys
from pathlib import Path


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sisterpairdriver/spec")
    rows = []
    for deck in sorted(root.glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.exists():
            print(f"bench-times: {deck.parent} has no run.log", file=sys.stderr)
            return 1
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        rows.append((deck.parent.parent.name, deck.parent.name, seconds))
    if not rows:
        print(f"bench-times: no bench runs under {root}", file=sys.stderr)
        return 1

    # Print one line a run, then the total
    for bench, corner, seconds in rows:
        print(f"{bench:10s} {corner:12s} {seconds:8.1f} s")
    print(f"{'total':23s} {sum(row[2] for row in rows):8.1f} s summed over runs, which go side by side")
    return 0


if __name__ == "__main__":
    sys.exit(main())
