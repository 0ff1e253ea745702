#!/usr/bin/env python3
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

PORTS = ("rin rfin 0 50\nrout rfout 0 50\n"
         f"xdut rfin rfout vcc 0 iref {decks.PINS} dunkar\n")


def control():
    saves = " ".join(f"@l.xdut.xchain.{cell}.lret[i]" for cell in RETURNS.values())
    lines = [f"save {saves}", "tran 0.2n 200n"]
    for stage, cell in RETURNS.items():
        lines.append(f"meas tran ie{stage}_ma avg @l.xdut.xchain.{cell}.lret[i] from=150n to=200n")
    lines.append("print " + " ".join(f"ie{stage}_ma" for stage in RETURNS))
    return "\n".join(lines) + "\n"


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    if not GDS.is_file():
        raise OSError(f"no drawn core at {GDS}, run make layout")

    log = decks.run(work, "code777", decks.deck("dunkar emitter currents at code 777", header, netlist,
                                                 PORTS, control(), codes=(7, 7, 7)))
    text = log.read_text(errors="replace")
    collectors = {}
    for stage in RETURNS:
        match = re.search(rf"(?m)^ie{stage}_ma\s*=\s*(\S+)", text)
        if match is None:
            raise decks.DeckError(f"no emitter current of stage {stage} in {log}")
        collectors[stage] = abs(float(match.group(1))) * 1e3
    for stage, current in collectors.items():
        print(f"ie{stage}_ma = {current:.4g}")
    via_current.main(str(GDS), collectors)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.DeckError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
