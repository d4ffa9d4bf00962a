import os
import re
import subprocess
from pathlib import Path

from naklock import cores, wave

# SIMULATOR ACCURACY
# One option set for every deck that makes or uses the DCO's curve (dco bench, the model's block
# runs, the lane). Device bypass stays off: on its own it moved the DCO by about 0.46 %.
# The step is capped at 7 ps because at 50 ps the DCO ran 3,250 ppm slow at band 7 fine 63 and
# 1,150 ppm slow at band 0 fine 0 against trtol 1 with a 5 ps step (make accuracy).
TRTOL = 7
MAX_STEP = 7e-12
OPTIONS = f".options klu trtol={TRTOL} bypass=0"

ERROR_LINE = re.compile(r"\b(error|fatal|aborted)\b|timestep too small|could not find|unknown subckt"
                        r"|no such vector|simulation\(s\) aborted", re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ -> ")


class SpiceError(RuntimeError):
    pass


class Session:
    """One ngspice process in pipe mode, so a netlist is expanded once for many analyses."""

    def __init__(self, run_dir, deck_text, name, command=("ngspice", "-p")):
        self.run_dir = Path(run_dir)
        self.name = name
        self.runs = 0
        self.marks = 0
        deck = self.run_dir / f"{name}.sp"
        deck.write_text(deck_text)
        self.log_path = self.run_dir / f"{name}.log"
        try:
            self.slots = cores.Slots().acquire()
        except cores.CoreError as error:
            raise SpiceError(str(error)) from error
        self.log = open(self.log_path, "w")
        if self.slots.setting:
            self.log.write(f"* core slot {self.slots.indices[0]} after {self.slots.waited_s:.1f} s\n")
        try:
            self.process = subprocess.Popen(list(command), cwd=self.run_dir, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                            text=True, bufsize=1)
        except OSError as error:
            self.log.close()
            self.slots.release()
            raise SpiceError(f"cannot start {command[0]}: {error}") from error
        self.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"source {deck.name}",
                   "option numdgt=7"])

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def send(self, commands):
        """Run commands and wait for them; an error line or an early exit raises SpiceError."""
        self.marks += 1
        mark = f"naklock_mark_{self.marks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in commands) + f"echo {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError) as error:
            raise SpiceError(f"ngspice is gone ({error}); see {self.log_path}") from error
        while True:
            line = self.process.stdout.readline()
            if not line:
                code = self.process.wait()
                self.log.flush()
                raise SpiceError(f"ngspice exited (status {code}) before finishing {commands[-1]!r}; "
                                 f"see {self.log_path}")
            self.log.write(line)
            text = PROMPT.sub("", line.strip())
            if text == mark:
                self.log.flush()
                return
            if ERROR_LINE.search(text):
                self.log.flush()
                self.close()
                raise SpiceError(f"ngspice reported {text!r}; see {self.log_path}")

    def transient(self, t_stop, probes, step=10e-12, max_step=MAX_STEP, t_start=0.0, name=None,
                  linearize=False):
        """One transient from the operating point; returns (t, waves) of the probes."""
        probes = list(probes)
        out = f"{name or self.name}_{self.runs}.txt"
        self.runs += 1
        # Only the probes are kept. Storing every vector grew a lane deck's ngspice past 2 GB and
        # cost the DCO decks 5 to 30 % more CPU. The save list is deleted after the run, so that
        # a later op or let in the session still sees every node.
        commands = [f"save {' '.join(probes)}", f"tran {step:.4e} {t_stop:.9e} {t_start:.9e} {max_step:.4e}"]
        if linearize:
            commands.append(f"linearize {' '.join(probes)}")
        commands += [f"wrdata {out} {' '.join(probes)}", "destroy all", "delete all"]
        self.send(commands)
        try:
            return wave.read_wrdata(self.run_dir / out, probes, t_stop=t_stop * (1 - 1e-6))
        except wave.MeasureError as error:
            raise SpiceError(f"{self.name}: {error}") from error

    def alter(self, device, parameter, value):
        self.send([f"alter @{device}[{parameter}] = {value}"])

    def alter_pwl(self, source, points):
        self.send([f"alter @{source}[pwl] = [ {points} ]"])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, ValueError):
                pass
            try:
                self.log.write(self.process.stdout.read())
            except ValueError:
                pass
        code = self.process.wait()
        self.slots.release()
        if not self.log.closed:
            self.log.close()
        return code


def environment(error=SpiceError):
    """The corner's kit header, netlist, run folder and supply as signoff sets them."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(key)]
    if missing:
        raise error(f"missing environment: {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise error(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]), "vdd": vdd,
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
            "temp": os.environ.get("SIGNOFF_TEMP"), "seed": os.environ.get("SIGNOFF_SEED")}
