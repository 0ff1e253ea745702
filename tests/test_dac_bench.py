import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dac.sp"
CORE = ROOT / "circuits" / "dunkar_core.sp"
BLOCK = ROOT / "circuits" / "stage_bias.sp"


def nx(line):
    return re.search(r"\bNx=(\S+)", line.split("$")[0]).group(1)


def core_stage(stage):
    text = CORE.read_text()
    bias = re.findall(rf"^xbias{stage} \S+ \S+ \S+ \S+ b{stage} \S+ \S+ (\w+)\s*$", text, re.MULTILINE)
    device = re.findall(rf"^xq{stage} .* npn13G2 .*$", text, re.MULTILINE)
    assert len(bias) == 1 and len(device) == 1, f"stage {stage} of {CORE.name}"
    return bias[0], nx(device[0])


def bench_stage(stage):
    match = re.search(rf"(?ms)^\.subckt stage{stage} .*?^\.ends", BENCH.read_text())
    assert match, f"no stage{stage} in {BENCH.name}"
    body = match.group(0)
    bias = re.findall(r"^x\w+ .* (stage\d_bias)\s*$", body, re.MULTILINE)
    device = re.findall(r"^x\w+ .* npn13G2 .*$", body, re.MULTILINE)
    assert len(bias) == 1 and len(device) == 1, f"stage{stage} of {BENCH.name}"
    return bias[0], nx(device[0])


@pytest.mark.parametrize("stage", (1, 2, 3))
def test_bench_loads_the_core_block_and_device(stage):
    # the sizes live once, in the stage's own subcircuit; only the rf device's nx is repeated
    assert bench_stage(stage) == core_stage(stage) == (f"stage{stage}_bias", core_stage(stage)[1])


def test_stage_sizes_are_written_once():
    for path in (BENCH, CORE):
        assert not re.search(r"\b(wout|feed|reference)=", path.read_text()), path.name
    assert len(re.findall(r"^xbias .* stage_bias wout=", BLOCK.read_text(), re.MULTILINE)) == 3


def test_bench_holds_no_bias_device_of_its_own():
    text = BENCH.read_text().lower()
    assert ".subckt stage_bias" not in text and ".subckt trim_dac" not in text
    assert not re.search(r"^x\w* .* (rppd|cap_cmim|sg13_lv_pmos) ", text, re.MULTILINE)
    assert len(re.findall(r"npn13g2 nx=", text)) == 3


def test_core_biases_every_stage_through_the_block():
    text = CORE.read_text()
    assert not re.search(r"^x(dac|qr|rr|cf|rb)\d", text, re.MULTILINE)
    assert len(re.findall(r"^xbias\d .* stage\d_bias\s*$", text, re.MULTILINE)) == 3
