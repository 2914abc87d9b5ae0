#!/usr/bin/env python3
# ============================================================================
# doc_check_test.py  Known-answer tests of the document check
# ============================================================================

import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SCRIPT = os.path.join(ROOT, "scripts", "doc_check.py")
CASES = os.path.join(ROOT, "tests", "cases", "doc_check")

# name, documents, expected exit status, text the output must hold
TESTS = [
    ("clean", ["clean.rst"], 0, "PASS"),
    ("empty_table", ["empty_table.rst"], 1, "directive is empty"),
    ("widths", ["widths.rst"], 1, "widths do not match"),
    ("underline", ["underline.rst"], 1, "underline too short"),
    ("one_bad_of_two", ["clean.rst", "empty_table.rst"], 1, "1 of 2 documents"),
    ("bad_first", ["empty_table.rst", "clean.rst"], 1, "1 of 2 documents"),
    ("missing", ["no_such_document.rst"], 1, "No such file"),
    ("none", [], 2, "no document named"),
]


def main():
    failed = 0
    for name, documents, status, text in TESTS:
        paths = [os.path.join(CASES, document) for document in documents]
        run = subprocess.run([sys.executable, SCRIPT] + paths,
                             capture_output=True, text=True, timeout=60)
        output = run.stdout + run.stderr
        if run.returncode == status and text in output:
            print(f"PASS {name}: exit {run.returncode}, holds '{text}'")
        else:
            failed += 1
            print(f"FAIL {name}: exit {run.returncode} (expected {status}), "
                  f"'{text}' {'found' if text in output else 'not found'}")
            print(output)
    print(f"doc_check tests: {len(TESTS) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
