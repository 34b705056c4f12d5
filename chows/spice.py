"""The transistor comparator behind the trim procedure, in one ngspice process a sample."""

import math
import os
import re
import subprocess
from pathlib import Path

from chows.trim import Comparator

BIT_PERIOD_NS = 6.25
# decisions are read, and the inputs moved, this long after the falling clock edge
READ_AFTER_FALL_NS = 0.2
# The converter clocks the comparator in ten bit cycles of sixteen, so the bench does too: the
# gate of the clock is open for the first ten cycles of each conversion.
DECISIONS_PER_CONVERSION = 10
CYCLES_PER_CONVERSION = 16
# Five time constants of the level taps (0.6 pF on the divider's 67 kohm) after a reset. A new
# code takes its gates' charge from the taps: setting the largest segment pulled the upper and
# lower taps 5 mV together, which was back within 0.2 mV of the clocked pattern 50 ns later
# (schematic at typical), so a new code is given 60 ns.
TAP_TIME_CONSTANT_NS = 40.0
SETTLE_AFTER_RESET_NS = 5 * TAP_TIME_CONSTANT_NS
SETTLE_AFTER_CODE_NS = 60.0
MARKER = "chows-command-done"
VALUE = re.compile(r"^\s*([\w\[\]()-]+)\s*=\s*([-+0-9.eE]+)\s*$")
# Warnings such as a failed gmin stepping that source stepping then mends are not failures.
FAILURE = re.compile(
    r"^\s*error|timestep too small|simulation\(s\) aborted|transient solution failed|no circuit|aren't any circuits",
    re.IGNORECASE,
)
STOPPED = re.compile(r"condition met")

BENCH = """* comparator under trim, inputs tied about the common mode
* ngspice draws mismatch in the order in which it reads devices, so the comparator is read first
* here and in the converter's decks, which gives it the same draws from one seed in both.
xdut inp inn clk trim5 trim4 trim3 trim2 trim1 trim0 dec vref vdd 0 comparator

.param t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.options klu reltol=1e-4

vdd vdd 0 {{vdd}}
vbench bench 0 {{vdd}}
vreference reference_source 0 {{vref}}
xreference reference_source vref 0 rppd w=4u l=0.5u

* inputs through the source resistance, loaded as by the top plates
vinp source_p 0 0.6
vinn source_n 0 0.6
xsource_p source_p inp 0 rppd w=2u l=0.5u
xsource_n source_n inn 0 rppd w=2u l=0.5u
xtop_p inp 0 cap_cmim w=46u l=46u
xtop_n inn 0 cap_cmim w=46u l=46u

* bit clock and trim pins from kit buffers on the bench supply
vclock clock_source 0 pulse(0 {{vdd}} {delay}n 100p 100p {high}n {period}n)
xclock clkb clock_source bench 0 sg13g2_buf_4
{trim_pins}

* comparator clock gated as by the controller, with its wire
venable enable_source 0 pulse(0 {{vdd}} 0.5n 100p 100p {enable}n {conversion}n)
xenable enable enable_source bench 0 sg13g2_buf_1
xgate clk clkb enable bench 0 sg13g2_lgcp_1
xclock_wire clk 0 cparasitic c=15f

xcapture capture_q capture_qn clk_n dec bench bench 0 sg13g2_dfrbp_1
xclock_n clk_n clk bench 0 sg13g2_inv_1
.save v(dec)
"""


def bench_text(header, netlist):
    trim_pins = "\n".join(
        f"vtrim{k} trim_source{k} 0 {{t{k}*vdd}}\nxtrim{k} trim{k} trim_source{k} bench 0 sg13g2_buf_1"
        for k in reversed(range(6))
    )
    conversion = CYCLES_PER_CONVERSION * BIT_PERIOD_NS
    # the gate closes in the low phase after the last decision of a conversion
    enable = DECISIONS_PER_CONVERSION * BIT_PERIOD_NS
    body = BENCH.format(
        delay=BIT_PERIOD_NS / 2, high=BIT_PERIOD_NS / 2 - 0.1, period=BIT_PERIOD_NS, trim_pins=trim_pins,
        enable=enable, conversion=conversion,
    )
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f"comparator trim bench\n.include {header}\n.include {netlist}\n.include {cells}\n{body}.end\n"


def read_time(decision):
    """Time at which decision k (0 for the high phase after the first rising edge) is read."""
    conversion, index = divmod(decision, DECISIONS_PER_CONVERSION)
    cycle = conversion * CYCLES_PER_CONVERSION + index
    return (cycle + 1) * BIT_PERIOD_NS + READ_AFTER_FALL_NS


def next_place(decision):
    """Place in its conversion of the decision after decision (-1 before the first)."""
    return (decision + 1) % DECISIONS_PER_CONVERSION


def decisions_within(ns):
    """Decisions of the gated clock that take at least ns."""
    conversion_ns = CYCLES_PER_CONVERSION * BIT_PERIOD_NS
    return math.ceil(ns / conversion_ns * DECISIONS_PER_CONVERSION)


def parse_value(lines, name):
    """The value that ngspice printed for name; a failure, a missing or a garbled value fails."""
    for line in lines:
        if FAILURE.search(line) and "->" not in line:
            raise RuntimeError(f"ngspice reported: {line.strip()}")
    for line in lines:
        match = VALUE.match(line)
        if match and match.group(1) == name:
            try:
                return float(match.group(2))
            except ValueError:
                raise RuntimeError(f"ngspice gave a garbled value: {line.strip()}") from None
    raise RuntimeError(f"ngspice gave no value for {name}")


class Ngspice(Comparator):
    """The comparator and trim pair of the signoff netlist, at the corner of the header.

    One transient runs on while the inputs and the trim pins move. It is paused just after
    each decision, the decision is read and the inputs are altered for the next one. A new
    code is set on the pins without a reset and the taps settle before the next read. New
    conditions need a reset and a new operating point, after which the bias and the taps
    settle longer. With places set, only the decisions at those places of each conversion are
    read (0 for the polarity decision) and the others run past at the same input.
    transient_ns counts the simulated time, which the bench keeps under its budget, and
    settling_decisions the decisions that were not read.
    """

    def __init__(self, folder, header, netlist, vdd, temp, command=("ngspice", "-p")):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.temp = temp
        self.transient_ns = 0.0
        self.resets = 0
        self.settling_decisions = 0
        self.code = None
        self.decision = None
        self.read_ns = 0.0
        self.started = False
        self.step = "200p"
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
        # ngspice that has already ended closes the pipe, which counts as ending here too
        try:
            self.process.stdin.write(f"{command}\necho {MARKER}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError(f"ngspice ended before '{command}'; see {self.log.name}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARKER:
                return lines
            lines.append(line)
        raise RuntimeError(f"ngspice ended during '{command}'; see {self.log.name}")

    def conditions(self, vdd, temp):
        if (vdd, temp) != (self.vdd, self.temp):
            self.vdd, self.temp = vdd, temp
            self.decision = None

    def _inputs(self, differential_mv, common_mode):
        half = differential_mv * 1e-3 / 2
        self._send(f"alter vinp dc={common_mode + half:.9g}")
        self._send(f"alter vinn dc={common_mode - half:.9g}")

    @staticmethod
    def _bits(code):
        sign, magnitude = divmod(code, 32)
        return [(magnitude >> k) & 1 for k in range(5)] + [sign]

    def _restart(self, code, differential_mv, common_mode):
        # alterparam takes one parameter a command and ignores the rest of the line
        for k, bit in enumerate(self._bits(code)):
            self._send(f"alterparam t{k}={bit}")
        self._send(f"alterparam vdd={self.vdd}")
        self._send("reset")
        self._send("destroy all")
        self._send(f"option temp={self.temp}")
        self._inputs(differential_mv, common_mode)
        self.code = code
        self.decision = -1
        self.read_ns = 0.0
        self.resets += 1
        self.started = False
        self._settle(SETTLE_AFTER_RESET_NS)

    def _set_code(self, code):
        for k, bit in enumerate(self._bits(code)):
            self._send(f"alter vtrim{k} dc={bit * self.vdd:.9g}")
        self.code = code
        self._settle(SETTLE_AFTER_CODE_NS)

    def _settle(self, ns):
        count = decisions_within(ns)
        for _ in range(count):
            self._advance()
        self.settling_decisions += count

    def _advance(self):
        """Run on to the next decision and read it."""
        self.decision += 1
        at = read_time(self.decision)
        self._send("delete all")
        self._send(f"stop when time > {at:.4f}n")
        answer = self._send("resume" if self.started else f"tran {self.step} 20u")
        self.started = True
        if any(FAILURE.search(line) for line in answer if "->" not in line):
            raise RuntimeError("transient failed: " + "".join(answer[-3:]).strip())
        if not any(STOPPED.search(line) for line in answer):
            raise RuntimeError(f"the transient ended before {at:.2f} ns; see {self.log.name}")
        self.transient_ns += at - self.read_ns
        self.read_ns = at
        self._send("let last = length(time) - 1")
        return parse_value(self._send("print v(dec)[last]"), "v(dec)[last]")

    def _decisions(self, code, differential_mv, common_mode, count):
        if self.decision is None:
            self._restart(code, differential_mv, common_mode)
        else:
            self._inputs(differential_mv, common_mode)
            if code != self.code:
                self._set_code(code)
        return [self._read() for _ in range(count)]

    def _read(self):
        if self.places is not None:
            while next_place(self.decision) not in self.places:
                self._advance()
                self.settling_decisions += 1
        return self._advance()

    def ones(self, code, differential_mv, common_mode, count):
        # A transient that stops on too small a time step is started again from a reset with
        # a finer output step, which bounds the internal one from the start.
        try:
            levels = self._decisions(code, differential_mv, common_mode, count)
        except RuntimeError as failure:
            if self.step != "200p" or "transient" not in str(failure):
                raise
            self.step = "20p"
            self.decision = None
            levels = self._decisions(code, differential_mv, common_mode, count)
        return sum(level > self.vdd / 2 for level in levels)

    def close(self):
        if self.process.poll() is None and not self.process.stdin.closed:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()
