#!/usr/bin/env python3
# ============================================================================
# doc_check.py  Parses each reStructuredText document and fails on any
#               warning or error of docutils
# ============================================================================
# A table directive left without its rows, a short title underline or a
# widths list that does not match the columns renders as a broken or
# missing table, while the text still reads well in the source. Every
# document named is parsed, and every message at warning level or above is
# printed and fails the check.

import io
import sys

try:
    import docutils.core
except ImportError as error:
    sys.stderr.write(f"doc_check: docutils cannot be imported by "
                     f"{sys.executable} ({error})\n")
    sys.exit(2)


def messages(path):
    """Messages of docutils at warning level or above for one document."""
    with open(path, encoding="utf-8") as handle:
        source = handle.read()
    stream = io.StringIO()
    docutils.core.publish_doctree(
        source, source_path=path,
        settings_overrides={"warning_stream": stream, "report_level": 2,
                            "halt_level": 5, "file_insertion_enabled": False,
                            "raw_enabled": False})
    return [line for line in stream.getvalue().splitlines()
            if "(WARNING/" in line or "(ERROR/" in line or "(SEVERE/" in line]


def main(paths):
    if not paths:
        sys.stderr.write("doc_check: no document named\n")
        return 2
    failed = 0
    for path in paths:
        try:
            found = messages(path)
        except OSError as error:
            print(f"FAIL {path}: {error}")
            failed += 1
            continue
        if found:
            failed += 1
            print(f"FAIL {path}: {len(found)} messages")
            for line in found:
                print(f"  {line}")
        else:
            print(f"PASS {path}")
    print(f"doc_check: {len(paths) - failed} of {len(paths)} documents parse cleanly")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
