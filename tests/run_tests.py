#!/usr/bin/env python3
"""Runs the project's own test decks and prints one closing line of counts."""
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^(?P<name>.+?): (?P<verdict>PASS|FAIL)\b(?P<rest>.*)$")


def known_misses():
    """Checks that fail today and stay in the suite, one name a line in tests/known_misses."""
    path = ROOT / "tests" / "known_misses"
    if not path.exists():
        return set()
    lines = path.read_text().splitlines()
    return {line.split("#")[0].strip() for line in lines if line.split("#")[0].strip()}


def run_deck(deck):
    """One ngspice deck from the project root; its result lines, or a failure if it printed none."""
    proc = subprocess.run(["ngspice", "-b", str(deck.relative_to(ROOT))], cwd=ROOT,
                          capture_output=True, text=True, timeout=1800)
    results = []
    for line in proc.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            results.append((match["name"], match["verdict"], match["rest"].strip()))
    if proc.returncode != 0 or not results:
        results.append((f"{deck.name} ran", "FAIL", f"exit {proc.returncode}, {len(results)} results"))
    return results


def main(folders):
    misses = known_misses()
    passed = failed = listed = 0
    decks = []
    for folder in folders:
        found = sorted((ROOT / folder).glob("*.sp"))
        if not found:
            print(f"{folder}: FAIL no test decks found")
            failed += 1
        decks += found
    # decks run side by side, each ngspice on one thread; results print in deck order
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        outcomes = list(pool.map(run_deck, decks))
    for deck, results in zip(decks, outcomes):
        print(deck.relative_to(ROOT))
        for name, verdict, rest in results:
            if verdict == "PASS":
                passed += 1
                print(f"  pass  {name}")
            elif name in misses:
                listed += 1
                print(f"  miss  {name} {rest} (listed in tests/known_misses)")
            else:
                failed += 1
                print(f"  FAIL  {name} {rest}")
    print(f"listed misses: {listed}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["tests/bench"]))
