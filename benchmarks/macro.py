# Macro generator benchmark

import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from udslice import macro  # noqa: E402
from udslice.errors import UdsliceError  # noqa: E402
from udslice.kit import kit_root  # noqa: E402

# The largest macro takes 64 rows and the widest row that row_drv can drive
SIZES = ((4, 8), (16, 32), (64, macro.widest()))
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def latch_area():
    """Area of sg13g2_dlhq_1 from the kit's typical Liberty."""
    try:
        text = (kit_root() / KIT_LIB).read_text()
    except (UdsliceError, OSError) as error:
        raise SystemExit(f"cannot read the area of sg13g2_dlhq_1: {error}") from None
    found = re.search(r"cell\s*\(\s*\"?sg13g2_dlhq_1\"?\s*\)\s*\{\s*area\s*:\s*([0-9.]+)", text)
    if not found:
        raise SystemExit(f"no area of sg13g2_dlhq_1 in {KIT_LIB}")
    return float(found.group(1))


def bench(rows, cols, out, latch):
    # Floorplan and route, write the three views, then join the channels again
    started = time.perf_counter()
    array = macro.Macro(rows, cols)
    planned = time.perf_counter()
    array.write_views(out, "benchmarks/macro.py")
    written = time.perf_counter()
    problems = array.check_channels(out / "channels")
    checked = time.perf_counter()
    bits = rows * cols
    area = array.width * array.height
    print(f"{rows} x {cols}: {array.width:g} x {array.height:g} um, {area:.0f} um2, {area / bits:.2f} um2 a bit "
          f"against {bits} sg13g2_dlhq_1 at {bits * latch:.0f} um2 ({area / (bits * latch):.2f} times); "
          f"plan and route {planned - started:.2f} s, views {written - planned:.2f} s, channel check {checked - written:.2f} s; "
          f"channel check {'failed' if problems else 'passed'}", flush=True)
    return not problems


def main():
    out = ROOT / "build" / "bench" / "macro"
    latch = latch_area()
    passed = [bench(rows, cols, out, latch) for rows, cols in SIZES]
    return 0 if all(passed) else 1


if __name__ == "__main__":
    sys.exit(main())
