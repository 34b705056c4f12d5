"""The transistor comparator behind the trim procedure, in one ngspice process a sample."""

import os
import re
import subprocess
from pathlib import Path

from chows.trim import Comparator

BIT_PERIOD_NS = 6.25
MARKER = "chows-command-done"
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
# Warnings such as a failed gmin stepping that source stepping then mends are not failures.
FAILURE = re.compile(
    r"^\s*error|timestep too small|simulation\(s\) aborted|transient solution failed|no circuit|aren't any circuits",
    re.IGNORECASE,
)

BENCH = """* comparator under trim, inputs tied about the common mode
.param vd=0 vc=0.6 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.options method=gear reltol=1e-4

vdd vdd 0 {{vdd}}
vbench bench 0 {{vdd}}

* inputs through the source resistance, loaded as by the top plates
vinp source_p 0 {{vc + vd/2}}
vinn source_n 0 {{vc - vd/2}}
xsource_p source_p inp 0 rppd w=2u l=0.5u
xsource_n source_n inn 0 rppd w=2u l=0.5u
xtop_p inp 0 cap_cmim w=46u l=46u
xtop_n inn 0 cap_cmim w=46u l=46u

* clock and trim pins from kit buffers on the bench supply
vclock clock_source 0 pulse(0 {{vdd}} {delay}n 100p 100p {high}n {period}n)
xclock clk clock_source bench 0 sg13g2_buf_4
{trim_pins}

xdut inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 dec vref vdd 0 comparator
xcapture capture_q capture_qn clk_n dec bench bench 0 sg13g2_dfrbp_1
xclock_n clk_n clk bench 0 sg13g2_inv_1
"""


def bench_text(header, netlist):
    trim_pins = "\n".join(
        f"vtrim{k} trim_source{k} 0 {{t{k}}}\nxtrim{k} trim{k} trim_source{k} bench 0 sg13g2_buf_1"
        for k in reversed(range(6))
    )
    body = BENCH.format(
        delay=BIT_PERIOD_NS / 2, high=BIT_PERIOD_NS / 2 - 0.1, period=BIT_PERIOD_NS, trim_pins=trim_pins
    )
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f"comparator trim bench\n.include {header}\n.include {netlist}\n.include {cells}\n{body}.end\n"


def parse_measures(lines, names):
    """Values of the named measures in ngspice's answer; a missing or garbled one fails."""
    found = {}
    for line in lines:
        if FAILURE.search(line) and "->" not in line:
            raise RuntimeError(f"ngspice reported: {line.strip()}")
        match = MEASURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RuntimeError(f"ngspice gave a garbled value: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"ngspice gave no value for {', '.join(missing)}")
    return [found[name] for name in names]


class Ngspice(Comparator):
    """The comparator and trim pair of the signoff netlist, at the corner of the header.

    Every call changes parameters, resets and runs a transient of one settling cycle and
    count decisions. transient_ns counts the simulated time, which the bench keeps under
    its budget.
    """

    def __init__(self, folder, header, netlist, vdd, command=("ngspice", "-p")):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.transient_ns = 0.0
        deck = self.folder / "trim_bench.sp"
        deck.write_text(bench_text(header, netlist))
        self.log = open(self.folder / "trim_bench.log", "w")
        self.process = subprocess.Popen(
            [*command, str(deck)],
            cwd=self.folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
            env=os.environ.copy(),
        )
        loaded = self._send("echo ready")
        if any(FAILURE.search(line) for line in loaded if "->" not in line):
            self.close()
            raise RuntimeError(f"ngspice could not load the bench; see {self.log.name}")

    def _send(self, command):
        self.process.stdin.write(f"{command}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARKER:
                return lines
            lines.append(line)
        raise RuntimeError(f"ngspice ended during '{command}'; see {self.log.name}")

    def ones(self, code, differential_mv, common_mode, count):
        sign, magnitude = divmod(code, 32)
        bits = [(magnitude >> k) & 1 for k in range(5)] + [sign]
        values = {f"t{k}": self.vdd if bit else 0 for k, bit in enumerate(bits)}
        values.update(vd=f"{differential_mv * 1e-3:.9g}", vc=common_mode)

        # alterparam takes one parameter a command and ignores the rest of the line
        for name, value in values.items():
            self._send(f"alterparam {name}={value}")
        self._send("reset")
        stop = (count + 1) * BIT_PERIOD_NS + 0.5

        # A transient that stops on too small a time step is run again with a finer output
        # step, which bounds the internal one from the start.
        for step in ("50p", "10p"):
            answer = self._send(f"tran {step} {stop}n")
            self.transient_ns += stop
            if not any(FAILURE.search(line) for line in answer if "->" not in line):
                break
            self._send("reset")
        else:
            raise RuntimeError(f"the transient failed; see {self.log.name}")

        names = [f"decision{k}" for k in range(1, count + 1)]
        answer = []
        for k, name in enumerate(names, start=1):
            at = (k + 1) * BIT_PERIOD_NS
            answer += self._send(f"meas tran {name} find v(dec) at={at}n")
        levels = parse_measures(answer, names)
        return sum(level > self.vdd / 2 for level in levels)

    def close(self):
        if self.process.poll() is None and not self.process.stdin.closed:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()
