#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import decks
import via_current

GDS = ROOT / "build" / "layout" / "dunkar_core.gds"

# each emitter current is read in its emitter return, which carries the collector and base currents
RETURNS = {1: "xinput", 2: "xinter1", 3: "xinter2"}

# the npn13G2 model's thermal node holds each RF transistor's self-heating rise in K
THERMAL = {stage: f"v(xdut.xchain.xcore.xq{stage}.t)" for stage in RETURNS}

# metals are rated at the die's hot end plus the device's own rise, at the highest supply
AMBIENT_C = 85.0
VDD = 1.32

PORTS = ("rin rfin 0 50\nrout rfout 0 50\n"
         f"xdut rfin rfout vcc 0 iref {decks.PINS} dunkar\n")


def control():
    returns = {stage: f"@l.xdut.xchain.{cell}.lret[i]" for stage, cell in RETURNS.items()}
    lines = ["save " + " ".join(list(returns.values()) + list(THERMAL.values())), "tran 0.2n 200n"]
    for stage in RETURNS:
        lines.append(f"meas tran ie{stage}_a avg {returns[stage]} from=150n to=200n")
        lines.append(f"meas tran rise{stage}_k avg {THERMAL[stage]} from=150n to=200n")
    lines.append("print " + " ".join(f"ie{stage}_a rise{stage}_k" for stage in RETURNS))
    return "\n".join(lines) + "\n"


def reading(text, name, log):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    value = float(match.group(1)) if match else math.nan
    if not math.isfinite(value):
        raise decks.DeckError(f"no finite {name} in {log}")
    return value


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = decks.header_at(Path(os.environ["SIGNOFF_HEADER"]).read_text(), VDD, AMBIENT_C)
    netlist = os.environ["SIGNOFF_NETLIST"]
    if not GDS.is_file():
        raise OSError(f"no drawn core at {GDS}, run make layout")

    log = decks.run(work, "code777", decks.deck(f"dunkar stage currents and self-heating at code 777, {AMBIENT_C:g} C",
                                                 header, netlist, PORTS, control(), codes=(7, 7, 7)))
    text = log.read_text(errors="replace")

    # the emitter current stands in for the collector current, which it exceeds by the base current
    collectors, temperatures = {}, {}
    for stage in RETURNS:
        collectors[stage] = abs(reading(text, f"ie{stage}_a", log)) * 1e3
        temperatures[stage] = AMBIENT_C + reading(text, f"rise{stage}_k", log)
    for stage, current in collectors.items():
        print(f"ie{stage}_ma = {current:.4g}")
    for stage, temperature in temperatures.items():
        print(f"tmetal{stage}_c = {temperature:.4g}")
    sys.stdout.flush()
    via_current.main(str(GDS), collectors, temperatures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.DeckError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
