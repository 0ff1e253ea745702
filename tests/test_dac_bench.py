import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dac.sp"
CORE = ROOT / "circuits" / "dunkar_core.sp"


def device(line):
    """Instance name stripped of its stage digit, and the size parameters."""
    fields = line.split("$")[0].split()
    sizes = sorted(field for field in fields if re.match(r"(w|l|wout|Nx)=", field))
    return sizes


def core_lines(stage):
    text = CORE.read_text()
    lines = {}
    for name in ("xdac", "xqr", "xrr", "xcf", "xrb"):
        found = [line for line in text.splitlines() if line.startswith(f"{name}{stage} ")]
        assert len(found) == 1, f"{name}{stage} appears {len(found)} times in {CORE.name}"
        lines[name] = found[0]
    rf = [line for line in text.splitlines() if line.startswith(f"xq{stage} ")]
    assert len(rf) == 1
    lines["xq"] = rf[0]
    return lines


def bench_lines(stage):
    text = BENCH.read_text()
    match = re.search(rf"(?ms)^\.subckt stage{stage}_bias .*?^\.ends", text)
    assert match, f"no stage{stage}_bias in {BENCH.name}"
    lines = {}
    for line in match.group(0).splitlines():
        name = line.split()[0] if line.split() else ""
        if name in ("xdac", "xqr", "xrr", "xcf", "xrb", "xq"):
            lines[name] = line
    return lines


@pytest.mark.parametrize("stage", (1, 2, 3))
def test_bench_mirror_matches_core(stage):
    core = core_lines(stage)
    bench = bench_lines(stage)
    assert set(bench) == set(core)
    for name in core:
        assert device(bench[name]) == device(core[name]), f"stage {stage} {name}"
