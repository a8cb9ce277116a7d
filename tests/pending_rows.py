# ----------------------------------------------------------------------
# pending_rows.py: keys of a pending list by their prefix
# ----------------------------------------------------------------------

from pathlib import Path


def rows_under(path, prefix):
    """Keys of the rows of a pending list that start with prefix."""
    rows = []
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key = line.split()[0]
        if key.startswith(prefix):
            rows.append(key)
    return rows
