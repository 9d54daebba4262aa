"""Read SNM of the snm bench from its two forced-node sweeps."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twinport.snm import butterfly_lobes, read_columns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        q_forced, qb_read = read_columns(folder / "read_q_forced.txt", ["v(xcell.q)", "v(xcell.qb)"])
        qb_forced, q_read = read_columns(folder / "read_qb_forced.txt", ["v(xcell.qb)", "v(xcell.q)"])
        lobes = butterfly_lobes(q_forced, qb_read, qb_forced, q_read)
    except (OSError, ValueError) as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1

    print(f"snm_mv = {1e3 * min(lobes):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
