# Router benchmark
#
# Routes the sense-row channel of a 64-column and a 512-column macro, and a random channel of 512
# grid columns, and prints the time and tracks of each. Nothing here passes or fails on time.

import importlib.util
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from udslice import connectivity, router  # noqa: E402
from udslice.geometry import write_gds  # noqa: E402

# Load the case generator that wrote tests/cases/router/wide64.toml
spec = importlib.util.spec_from_file_location("generate", ROOT / "tests/cases/router/generate.py")
generate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generate)


def random_case(columns, nets, tracks, seed):
    title, (x0, x1, y0, y1), rows = generate.random_channel(columns, nets, 40, tracks, seed)
    pins = [router.Pin(net, edge, x) for net, edge, x in rows]
    return router.Case(f"random{columns}", title, router.Channel(x0, x1, y0, y1), pins)


def sense_case(columns):
    title, (x0, x1, y0, y1), rows = generate.sense_channel(columns)
    pins = [router.Pin(net, edge, x) for net, edge, x in rows]
    return router.Case(f"sense{columns}", title, router.Channel(x0, x1, y0, y1), pins)


def bench(case, out):
    # Route, draw and check, each timed on its own
    started = time.perf_counter()
    result = router.route(case)
    routed = time.perf_counter()
    path = write_gds([router.draw(result)], out / f"{case.name}.gds")
    drawn = time.perf_counter()
    problems = connectivity.compare(case, path, result.misses)
    checked = time.perf_counter()
    channel = case.channel
    print(f"{case.title} ({round((channel.x1 - channel.x0) / channel.grid)} grid columns, {channel.tracks} tracks, "
          f"{len(case.pins)} pins, {len(case.nets())} nets): route {routed - started:.3f} s, draw and write {drawn - routed:.3f} s, "
          f"check {checked - drawn:.3f} s; tracks used {result.tracks_used}, density {router.density(case)}, "
          f"misses {len(result.misses)}, check {'failed' if problems else 'passed'}")
    return not problems and not result.misses


if __name__ == "__main__":
    out = ROOT / "build" / "bench"
    out.mkdir(parents=True, exist_ok=True)
    cases = [sense_case(64), sense_case(512), random_case(512, 160, 80, 1)]
    good = all([bench(case, out) for case in cases])
    sys.exit(0 if good else 1)
