import math
import re
import subprocess
from pathlib import Path

# available power in dbm, rising so each level starts from the bias of the one before
# every corner is still below 1 db of compression at -23 dbm, and the 1 db step to -18 dbm only
# confirms a crossing at -19 dbm, which a small step does sooner than a 2 db one
SCHEDULE_DBM = (-48.0, -44.0, -23.0, -21.0, -19.0, -18.0, -16.0, -14.0)

# hold
# the bias feeds and the thermal nodes take 5 to 15 ns to follow a step in drive, so each level is held
# until the output fundamental moves by no more than the tolerance in each of two chunks, and the sweep
# ends at a level that does not settle within the longest hold
# the bias drift left at a level is about the tolerance times its 4.4 ns time constant over a chunk,
# 0.026 db, which puts ip1db 0.1 to 0.15 db high, and a thermal tail near 60 ns that is not waited for
# can add as much again
CHUNK_S = 0.5e-9
SHORTEST_S = 1.5e-9
LONGEST_S = 20e-9
TOLERANCE_DB = 0.003

# 32 steps a period, which moved ip1db by 0.05 db against 64
STEPS_PER_PERIOD = 32

COLUMNS = "level pavs_w pout_w pout_early_w hold_s"
ERROR = re.compile(r"(?im)^\s*(pp)?error|timestep too small|simulation\(s\) aborted|fatal")
MARK = "@@done"


class SteppedError(RuntimeError):
    pass


class Session:
    """ngspice in pipe mode on one netlist. Each command is sent once and its output read up to a
    marker, because ngspice 45 garbled the stored text of a control-section loop that resumed a
    transient chunk by chunk (see the failure notes on the level loop)."""

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        self.log = open(self.folder / f"{Path(deck).stem}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", Path(deck).name], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.count = 0
        self.command("set num_threads=1")

    def command(self, text):
        self.count += 1
        mark = f"{MARK}{self.count}"
        self.log.write(f"> {text}\n")
        self.process.stdin.write(f"{text}\necho {mark}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SteppedError(f"ngspice ended during '{text}', see {self.log.name}")
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line.rstrip("\n"))
        output = "\n".join(lines)
        if ERROR.search(output):
            self.log.flush()
            raise SteppedError(f"ngspice failed on '{text}', see {self.log.name}")
        return output

    def values(self, *names):
        output = self.command("print " + " ".join(names))
        result = []
        for name in names:
            found = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
            if found is None:
                raise SteppedError(f"ngspice printed no {name}, see {self.log.name}")
            value = float(found.group(1).rstrip(","))
            if not math.isfinite(value):
                raise SteppedError(f"{name} is {value}, see {self.log.name}")
            result.append(value)
        return result

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()


def fundamentals(session, output, finish, frequency):
    """Amplitudes of the drive and the output at the frequency over the last two periods before
    finish, from a hann-weighted transform integrated on the transient's own time points; the
    window has nulls at dc and every harmonic over two whole periods, and tapers to zero where it
    cuts a time step."""
    period = 1 / frequency
    opening = finish - 2 * period
    session.command(f"let weight = (time ge {opening:.15e})*sin({math.pi:.15f}*(time - {opening:.15e})"
                    f"/{2 * period:.15e})^2")
    session.command(f"let omega_t = {2 * math.pi * frequency:.15e}*time")
    session.command("let last = length(time) - 1")
    session.command("let norm = integ(weight)")
    for name, node in (("drive", "drive"), ("out", output)):
        session.command(f"let {name}_re = integ(v({node})*weight*cos(omega_t))")
        session.command(f"let {name}_im = integ(v({node})*weight*sin(omega_t))")
        session.command(f"let {name}_v = 2*sqrt({name}_re[last]^2 + {name}_im[last]^2)/norm[last]")
    return session.values("drive_v", "out_v")


def sweep(folder, deck, output, frequency, schedule=SCHEDULE_DBM, tolerance=TOLERANCE_DB):
    """Run the stepped drive on the netlist deck in folder and write levels.txt beside it: one row a
    level held, its available power, its output power into 50 ohm, the output power two chunks before
    the end, and the hold. The drive is vlevel (dbm) behind a bsource of 50 ohm that the deck holds."""
    folder = Path(folder)
    session = Session(folder, deck)
    try:
        period = 1 / frequency
        tstep = period / STEPS_PER_PERIOD
        tstop = len(schedule) * LONGEST_S + CHUNK_S
        session.command(f"save v(drive) v({output})")
        session.command(f"alter vlevel dc = {schedule[0]:g}")
        session.command(f"stop when time > {CHUNK_S:.6e}")
        session.command(f"tran {tstep:.6e} {tstop:.6e} 0 {tstep:.6e}")

        rows = []
        start = older = old = 0.0
        previous = -1.0
        compressed = 0
        stopped = False
        while len(rows) < len(schedule) and not stopped and compressed < 2:
            session.command("let finish = time[length(time) - 1]")
            (finish,) = session.values("finish")
            if finish <= previous:
                raise SteppedError(f"the transient stopped at {finish:g} s, see {session.log.name}")
            previous = finish
            source_v, out_v = fundamentals(session, output, finish, frequency)
            now_in, now = source_v ** 2 / 400, out_v ** 2 / 100

            # settling
            held = finish - start
            settled = (held >= SHORTEST_S and min(now, old, older) > 0
                       and abs(10 * math.log10(now / old)) <= tolerance
                       and abs(10 * math.log10(old / older)) <= tolerance)
            stopped = held >= LONGEST_S

            # record the level and step to the next
            if settled or stopped:
                rows.append((now_in, now, older, held))
                start = finish

                # the second level compressed by 1 db or more confirms the first and ends the sweep
                if len(rows) > 2:
                    gain = 10 * math.log10(now / now_in)
                    small = sum(10 * math.log10(pout / pavs) for pavs, pout, _, _ in rows[:2]) / 2
                    if small - gain >= 1:
                        compressed += 1
                if len(rows) < len(schedule):
                    session.command(f"alter vlevel dc = {schedule[len(rows)]:g}")
            older, old = old, now

            if len(rows) < len(schedule) and not stopped and compressed < 2:
                session.command("delete all")
                session.command(f"stop when time > {finish + CHUNK_S:.12e}")
                session.command("resume")
    finally:
        session.close()

    with open(folder / "levels.txt", "w") as handle:
        handle.write(COLUMNS + "\n")
        for number, row in enumerate(rows, 1):
            handle.write(f"{number} " + " ".join(f"{value:.10e}" for value in row) + "\n")
    return folder / "levels.txt"
