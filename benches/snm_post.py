"""Read SNM of the snm bench from its two forced-node sweeps."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from twinport.snm import butterfly_lobes, check_sweep, read_columns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        sweep_q, q_forced, qb_read = read_columns(
            folder / "read_q_forced.txt", ["v-sweep", "v(xcell.q)", "v(xcell.qb)"])
        sweep_qb, qb_forced, q_read = read_columns(
            folder / "read_qb_forced.txt", ["v-sweep", "v(xcell.qb)", "v(xcell.q)"])
        check_sweep(sweep_q, q_forced, supply)
        check_sweep(sweep_qb, qb_forced, supply)
        lobes = butterfly_lobes(q_forced, qb_read, qb_forced, q_read)
    except KeyError:
        print("snm_post: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except (OSError, ValueError) as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1

    print(f"snm_mv = {1e3 * min(lobes):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
