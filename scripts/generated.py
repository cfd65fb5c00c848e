# ---------------------------------------------------------------------------
# generated.py   writes or checks netlists typed out by a script
# ---------------------------------------------------------------------------
import sys


def write_or_check(root, files, argv, script):
    """Writes each file's text, or with --check exits 1 naming those that differ."""
    if argv not in ([], ["--check"]):
        sys.exit(f"usage: {script} [--check]")
    stale = []
    for name, text in files.items():
        path = root / name
        if argv:
            if not path.is_file() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    if stale:
        sys.exit(f"out of date: {' '.join(stale)}; run scripts/{script} and commit the result")
