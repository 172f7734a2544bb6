# Peer cells from ihp-gdsfactory

import json
import pathlib
import sys
import time


def main(job_path, out):
    """Write NAME.gds of each {"name", "primitive", "parameters"} in the job file."""

    # Import here, because this script runs under the peer's Python 3.12 and imports nothing of udslice
    started = time.monotonic()
    from ihp import PDK, cells

    PDK.activate()
    print(f"peer: ihp-gdsfactory loaded in {time.monotonic() - started:.1f} s", flush=True)

    out.mkdir(parents=True, exist_ok=True)
    for case in json.loads(job_path.read_text()):
        component = getattr(cells, case["primitive"])(**case["parameters"])
        component.write_gds(out / f"{case['name']}.gds")
        print(f"peer: wrote {case['name']} ({case['primitive']})", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: peer_cells.py JOB.json OUT")
    main(pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]))
