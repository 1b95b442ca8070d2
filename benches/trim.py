"""Trim search of one mismatch sample: trip points, the chosen code, and the trip point at that code."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
from waves import MeasureError, column, edges, peak, read_table, value_at  # noqa: E402

ELECTRON = 1.602177e-19
PULSE_WIDTH = 10e-9         # as in the photon subcircuit of detector.spice
GAIN = 50e-6                # V per electron above VBL
TARGET = 150.0              # electrons
VBL = 0.25
ILEAK = "5p"
MID_CODE = 8
CODES = range(16)
STEP_GUESS = 40.0           # electrons per code, 2 mV at the nominal gain
INJECTION = 2e-6
QUIET = 1.9e-6              # a hit counts from here on
WINDOW = 3e-6               # past the peak and the comparator delay at every corner
STEP = "100n"
RESOLUTION = 0.5            # electrons
SETTLE_STEP = "1u"
RELEASE_LIMIT = 400e-6
SETTLED = 20e-6             # after the release of por
CEILING = 1500.0            # electrons either side of zero
SOURCE = "@i.xph.iph[pulse]"
RESET_END = 0.5e-6          # rst is high at the operating point, so both latches start cleared
SMALL_CHARGE = 274.0        # electrons, 1 keV
SMALL_END = 12e-6           # the 274 e- run, long enough for the flag and a settled hold
SMALL_STEP = "5n"           # the stretcher logic needs a fine step
MISMATCH = re.compile(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$")


# SEARCH
def bisect(fires, low, high, resolution=RESOLUTION):
    """Narrow a bracket whose low end does not fire and whose high end does, and return its middle."""
    if not low < high:
        raise MeasureError(f"empty bracket {low:g} to {high:g}")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if fires(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def bracket(fires, guess, span, ceiling=CEILING):
    """A bracket (low, high) around the trip point, grown from guess +- span until it holds one."""
    if span <= 0:
        raise MeasureError("the first span must be positive")
    low, high = guess - span, guess + span
    if fires(high):
        while fires(low):
            high, low = low, low - 2 * span
            if low < -ceiling:
                raise MeasureError(f"hit stays high down to {-ceiling:g} e-")
    else:
        low, high = high, high + 2 * span
        while not fires(high):
            low, high = high, high + 2 * span
            if high > ceiling:
                raise MeasureError(f"hit never fires up to {ceiling:g} e-")
    return low, high


def trip_point(fires, guess, span, resolution=RESOLUTION, ceiling=CEILING):
    low, high = bracket(fires, guess, span, ceiling)
    return bisect(fires, low, high, resolution)


def slope(trips):
    """Electrons per code from the measured trip points, by least squares, or the nominal step from one point."""
    if not trips:
        raise MeasureError("no trip point measured")
    if len(trips) == 1:
        return STEP_GUESS
    codes = list(trips)
    mean_code = sum(codes) / len(codes)
    mean_trip = sum(trips.values()) / len(trips)
    spread = sum((code - mean_code) ** 2 for code in codes)
    fitted = sum((code - mean_code) * (trips[code] - mean_trip) for code in codes) / spread
    if fitted <= 0:
        raise MeasureError(f"the trip point does not rise with the code: {sorted(trips.items())}")
    return fitted


def predict(trips, target=TARGET):
    """The code expected to trip closest to target, from the measured code nearest to it."""
    step = slope(trips)
    nearest = min(trips, key=lambda code: (abs(trips[code] - target), code))
    code = nearest + round((target - trips[nearest]) / step)
    return min(max(code, CODES[0]), CODES[-1])


def closest(trips, target=TARGET):
    """The measured code whose trip point is nearest to target; a tie goes to the lower code."""
    if not trips:
        raise MeasureError("no trip point measured")
    return min(trips, key=lambda code: (abs(trips[code] - target), code))


def neighbour(trips, code, target=TARGET):
    """The next code towards target from code, or None at the end of the range."""
    towards = code + (1 if trips[code] < target else -1)
    return towards if towards in CODES else None


def search(trip_at, target=TARGET, start=MID_CODE):
    """Trip points by code, chosen from the measured ones. trip_at(code, guess) measures one."""
    trips = {start: trip_at(start, target)}
    while (code := predict(trips, target)) not in trips:
        trips[code] = trip_at(code, trips[closest(trips, target)] + slope(trips) * (code - closest(trips, target)))
    best = closest(trips, target)
    other = neighbour(trips, best, target)
    if other is not None and other not in trips:
        trips[other] = trip_at(other, trips[best] + slope(trips) * (other - best))
    return trips, closest(trips, target)


# NGSPICE OUTPUT
FAILURE = re.compile(r"(?im)(^|-> )\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|singular matrix|no such vector|no such command|unknown subckt|"
                     r"unable to open|undefined parameter|too (few|many) parameters|transient op finished")


class NoOperatingPoint(MeasureError):
    """ngspice found no operating point and fell back to a transient one."""


def failure(text):
    """The first line of ngspice output that makes a run worthless, or None."""
    match = FAILURE.search(text)
    if not match:
        return None
    start = text.rfind("\n", 0, match.start()) + 1
    stop = text.find("\n", match.end())
    return text[start:stop if stop >= 0 else None].strip()


def read_value(text, name):
    """The last 'name = number' that ngspice printed."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"ngspice printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {found[-1]}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasureError(f"{name} is not finite")
    return value


def operating_point(text):
    """Node voltages from 'print all' after an operating point, skipping device-internal nodes."""
    nodes = {}
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", text):
        if "#" in name or name.startswith(("m.", "@")) or "(" in name or name.endswith("branch"):
            continue
        try:
            nodes[name] = float(value)
        except ValueError:
            raise MeasureError(f"operating point of {name} is not a number: {value}") from None
    if not nodes:
        raise MeasureError("the operating point lists no node")
    return nodes


def last_row(text, names):
    """Node voltages at the last time point of a wrdata table written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError("the settled state has no rows")
    wanted = ["time", *(f"v({name})" for name in names)]
    if [word.lower() for word in lines[0]] != [word.lower() for word in wanted]:
        raise MeasureError("the settled state has other columns than asked for")
    try:
        values = [float(word) for word in lines[-1]]
    except ValueError:
        raise MeasureError("the settled state has a row that is not numbers") from None
    if len(values) != len(wanted):
        raise MeasureError("the last row of the settled state is cut short")
    return dict(zip(names, values[1:]))


def nodesets(nodes):
    return [f".nodeset v({name})={value:.9g}" for name, value in sorted(nodes.items())
            if not trim_dependent(name)]


def trim_dependent(node):
    """Nodes whose operating point jumps with the trim code: the bit inputs and the DAC's switched legs.
    A nodeset from another code would hold them at the wrong level, and ngspice then falls back to
    slow gmin stepping."""
    return re.fullmatch(r"trim\d(_src)?|xdut\.xtdac\.d\d", node) is not None


def stopped(text, end):
    """Whether the transient halted at its breakpoint, which ngspice reports and the last time point must confirm."""
    met = "condition met: stop" in text
    short = read_value(text, "trim_end") < end * 0.9999
    if met != short:
        raise MeasureError("the breakpoint message and the end of the transient disagree")
    return met


def fired(stopped, charge):
    """The transient stops at the first hit after a positive charge, or when hit drops after a negative one.

    Below zero the channel counts as firing while hit stays high, so that the trip point of a threshold
    under the baseline is found as well (it then reads low by the hysteresis)."""
    return stopped if charge >= 0 else not stopped


def check_pulse(charge, rise):
    """The shaped rise must follow the charge, so a pulse that was never altered cannot pass unseen."""
    if abs(charge) < 40:
        return
    ratio = rise / (charge * GAIN)
    if not 0.5 < ratio < 2:
        raise MeasureError(f"{charge:g} e- gave {rise * 1e3:.3g} mV of shaped pulse, {ratio:.2f} of the nominal gain")


# GLOBAL THRESHOLD
def threshold_level(baseline, target=TARGET):
    """The global vth, set target electrons above the nominal channel's shaped baseline."""
    return baseline + target * GAIN


def nominal_header(text):
    """The sample's header with mismatch switched off, for the nominal channel of the same corner."""
    found = MISMATCH.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the header sets MC_MM_SWITCH {len(found)} times, not once")
    return MISMATCH.sub(".param MC_MM_SWITCH=0", text)


def first_quiet(idle_high, start=MID_CODE):
    """The lowest code from start up whose threshold lies above the baseline, so hit is low at rest."""
    for code in range(start, CODES[-1] + 1):
        if not idle_high(code):
            return code
    raise MeasureError(f"hit is high at rest at every code from {start} up")


# SMALL PULSE
def small_pulse(table, injection=INJECTION):
    """A 274 e- photon at the chosen code: one hit, one flag, and the held value within 20% of the shaped peak."""
    time_axis = column(table, "time")
    sh, hold = column(table, "v(xdut.sh)"), column(table, "v(xdut.hold)")
    hit, flag = column(table, "v(hit)"), column(table, "v(peak)")
    level = 0.5 * float(column(table, "v(vddd)").max())
    if level < 0.5:
        raise MeasureError("vddd never reaches a logic level")
    baseline = value_at(time_axis, sh, injection - 0.1e-6)
    top, _ = peak(time_axis, sh, injection, injection + 4e-6)
    amplitude = top - baseline
    if amplitude <= 0:
        raise MeasureError("the shaped signal never rises above its baseline")
    hits = edges(time_axis, hit, level, injection - 0.5e-6, time_axis[-1])
    flags = edges(time_axis, flag, level, injection - 0.5e-6, time_axis[-1])
    held_error = value_at(time_axis, hold, time_axis[-1] - 0.1e-6) - baseline - amplitude
    held = len(hits) == 1 and len(flags) == 1 and abs(held_error) <= 0.2 * amplitude
    return {"small_ok": int(held), "small_peak_mv": amplitude * 1e3, "small_held_error_mv": held_error * 1e3}


# DECKS AND SESSION
def deck(title, header, netlist, vddd, code, vth, extra=()):
    bits = []
    for bit in range(4):
        level = vddd if code >> bit & 1 else 0
        bits += [f"Vtrim{bit} trim{bit}_src 0 {level}", f"Rtrim{bit} trim{bit}_src trim{bit} 10k"]
    return "\n".join([
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "cells" / "channel.spice"}"',
        f'.include "{HERE / "detector.spice"}"',
        ".option gmin=1e-15",
        *extra,
        "",
        "* SUPPLIES AND LEVELS",
        "Vdd vdd 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        "Vss vss 0 0",
        f"Vbl vbl_src 0 {VBL}",
        "Rbl vbl_src vbl 10k",
        f"Vth vth_src 0 {vth:.9g}",
        "Rth vth_src vth 10k",
        "",
        "* DIGITAL INPUTS",
        *bits,
        f"Vrst rst_src 0 pwl(0 {vddd} {RESET_END:g} {vddd} {RESET_END + 1e-9:g} 0)",
        "Rrst rst_src rst 10k",
        "Vsel sel_src 0 {vddd}",
        "Rsel sel_src sel 10k",
        "Vprobe probe_src 0 0",
        "Rprobe probe_src probe 10k",
        "Vten ten_src 0 0",
        "Rten ten_src test_en 10k",
        "Vtin tin_src 0 0",
        "Rtin tin_src test_in 10k",
        "",
        "* DETECTOR AND CHANNEL",
        "* The detector sits on in itself. A 0 V meter between two nodesets leaves them apart at",
        "* the operating point, and the charge that the transient then shares between them kicks sh.",
        f"Xdet in detector ileak={ILEAK}",
        f"Xph in photon q=0 t0={INJECTION}",
        "xdut in bus hit peak rst trim0 trim1 trim2 trim3 sel probe test_en test_in vth vbl vdd vddd vss channel",
        "Cbus bus 0 1p",
        "Chit hit 0 10f",
        "Cpeak peak 0 10f",
        ".end",
        "",
    ])


class Session:
    """One ngspice process in pipe mode, fed commands and read up to a marker after each batch.

    The search keeps one process for the whole sample, because reading the models and expanding
    the channel take about 5 s and one transient under 1 s."""

    def __init__(self, path, log):
        self.log = log
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(path)], cwd=path.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, *commands):
        self.count += 1
        marker = f"trim_marker_{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasureError("ngspice quit") from None
        lines = []
        for line in self.process.stdout:
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise MeasureError("ngspice quit before the end of its commands")
        text = "".join(lines)
        self.log.write(text)
        if problem := failure(text):
            kind = NoOperatingPoint if "transient op" in problem.lower() else MeasureError
            raise kind(f"ngspice: {problem}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        try:
            self.process.wait(timeout=30)
        except subprocess.TimeoutExpired:
            self.process.kill()


class Channel:
    """The channel of one sample, fired with a chosen charge at a chosen code."""

    def __init__(self, folder, header, netlist, vddd):
        self.folder, self.netlist, self.vddd = folder, netlist, vddd
        self.half = vddd / 2
        self.code = MID_CODE
        self.runs = 0
        self.clock = time.monotonic()
        self.log = open(folder / "trim_ngspice.log", "w")
        nominal = folder / "trim_nominal_header.spice"
        nominal.write_text(nominal_header(Path(header).read_text()))
        nominal_nodes = self.settle(str(nominal), threshold_level(VBL), "trim_nominal", {})
        self.baseline = nominal_nodes["xdut.sh"]
        self.vth = threshold_level(self.baseline)
        nodes = self.settle(header, self.vth, "trim", nominal_nodes)
        search_deck = self.folder / "trim_search.sp"
        search_deck.write_text(deck("trim search", header, self.netlist, self.vddd, self.code, self.vth, nodesets(nodes)))
        self.session = Session(search_deck, self.log)
        self.session.run("set num_threads=1", "save v(hit) v(xdut.sh) v(xdut.hold) v(peak) v(vddd)")

    def settle(self, header, vth, stem, guess):
        """Node voltages of the released channel, from an operating point in a run of its own.

        A seed whose Newton fails from the nominal node voltages is tried once more from the
        benches' own guesses; both are guesses, and only a converged point is taken."""
        try:
            return self.released_point(header, vth, stem, guess)
        except NoOperatingPoint:
            if not guess:
                raise
            self.log.write("no operating point from the nominal node voltages; trying the benches' guesses\n")
            return self.released_point(header, vth, f"{stem}_unseeded", {})

    def released_point(self, header, vth, stem, guess):
        """The power-on delay of the bias block is bistable at DC, and ngspice's operating point
        may keep por pending. When it does, a transient runs past the release, and a second
        operating point, seeded with the state at its end, gives the released channel."""
        session = self.open(f"{stem}_op.sp", header, vth, guess)
        try:
            nodes = operating_point(session.run("op", "print all"))
            pending = nodes.get("xdut.por", self.vddd) > self.half
            if pending:
                state = self.released(session, sorted(nodes))
        finally:
            session.close()
        if pending:
            session = self.open(f"{stem}_released.sp", header, vth, state)
            try:
                nodes = operating_point(session.run("op", "print all"))
            finally:
                session.close()
            if nodes.get("xdut.por", self.vddd) > self.half:
                raise MeasureError("por is pending at the operating point even from a released state")
        if "xdut.sh" not in nodes:
            raise MeasureError("the operating point has no shaped baseline")
        return nodes

    def open(self, name, header, vth, guess):
        """A session on a deck seeded with guess, or with the benches' own guesses where there is none."""
        path = self.folder / name
        seeds = nodesets(guess) if guess else [f'.include "{HERE / "nodesets.spice"}"']
        path.write_text(deck(f"trim {path.stem}", header, self.netlist, self.vddd, self.code, vth, seeds))
        session = Session(path, self.log)
        session.run("set num_threads=1")
        return session

    def released(self, session, names):
        """Node voltages a while after por falls in a transient from the operating point."""
        text = session.run("delete all", f"stop when v(xdut.por) < {self.half}",
                           f"tran {SETTLE_STEP} {RELEASE_LIMIT} 0 {SETTLE_STEP}", "let trim_end = vecmax(time)", "print trim_end")
        if not stopped(text, RELEASE_LIMIT):
            raise MeasureError(f"por is still pending after {RELEASE_LIMIT * 1e6:g} us")
        release = read_value(text, "trim_end")
        text = session.run("delete all", f"stop when time > {release + SETTLED}", "resume", "let trim_end = vecmax(time)", "print trim_end")
        if not stopped(text, RELEASE_LIMIT):
            raise MeasureError("the transient ended before the channel had settled")
        table = self.folder / "trim_settled.txt"
        session.run("set wr_singlescale", "set wr_vecnames", f"wrdata {table.name} " + " ".join(f"v({name})" for name in names))
        return last_row(table.read_text() if table.is_file() else "", names)

    def set_code(self, code):
        if code not in CODES:
            raise MeasureError(f"no trim code {code}")
        self.session.run(*(f"alter vtrim{bit} dc = {self.vddd if code >> bit & 1 else 0}" for bit in range(4)))
        self.code = code

    def idle_high(self, code):
        """Whether hit is high at the operating point at this code, so the threshold lies below the baseline."""
        self.set_code(code)
        text = self.session.run("op", "let trim_idle = v(hit)", "print trim_idle")
        return read_value(text, "trim_idle") > self.half

    def fire(self, charge):
        self.session.run(f"alter {SOURCE} = [ 0 {charge * ELECTRON / PULSE_WIDTH:.9g} {INJECTION} 1n 1n 9n 1 ]")

    def fires(self, charge):
        self.fire(charge)
        edge = f"v(hit) > {self.half}" if charge >= 0 else f"v(hit) < {self.half}"
        end = INJECTION + WINDOW
        text = self.session.run(
            "delete all",
            f"stop when {edge} when time > {QUIET}",
            f"tran {STEP} {end} 0 {STEP}",
            "let trim_end = vecmax(time)",
            "print trim_end",
        )
        self.runs += 1
        self.log.write(f"transient {self.runs}: {charge:.2f} e- at code {self.code} in {time.monotonic() - self.clock:.2f} s\n")
        self.clock = time.monotonic()
        halted = stopped(text, end)
        if charge > 0 and not halted:
            text = self.session.run(
                f"meas tran trim_base find v(xdut.sh) at={INJECTION}",
                f"meas tran trim_top max v(xdut.sh) from={INJECTION} to={end}",
            )
            check_pulse(charge, read_value(text, "trim_top") - read_value(text, "trim_base"))
        return fired(halted, charge)

    def trip(self, code, guess):
        self.set_code(code)
        span = 100.0 if code == MID_CODE else 30.0
        return trip_point(self.fires, guess, span)

    def small(self, code):
        """The 274 e- photon at the chosen code, with rst released before it."""
        self.set_code(code)
        self.fire(SMALL_CHARGE)
        table = self.folder / "trim_small.txt"
        self.session.run("delete all", f"tran {SMALL_STEP} {SMALL_END:g} 0 {SMALL_STEP}", "set wr_singlescale", "set wr_vecnames",
                         f"wrdata {table.name} v(xdut.sh) v(xdut.hold) v(hit) v(peak) v(vddd)")
        return small_pulse(read_table(table))

    def close(self):
        self.session.close()
        self.log.close()


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vddd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set") from None
    except ValueError:
        raise MeasureError("the supply is not a number") from None
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
    return folder, header, netlist, vddd


def main():
    started = time.monotonic()
    channel = None
    untrimmed = None
    try:
        channel = Channel(*environment())
        start = first_quiet(channel.idle_high)
        trips, code = search(channel.trip, start=start)
        if MID_CODE in trips:
            untrimmed = trips[MID_CODE]
        else:
            try:
                untrimmed = channel.trip(MID_CODE, -STEP_GUESS * (start - MID_CODE))
            except MeasureError as error:
                print(f"untrimmed trip point not found below the baseline: {error}", file=sys.stderr)
        small = channel.small(code)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        if channel:
            channel.close()
    for each in sorted(trips):
        print(f"code {each:2d}: trip point {trips[each]:7.1f} e-", file=sys.stderr)
    print(f"{channel.runs} transients in {time.monotonic() - started:.0f} s", file=sys.stderr)
    print(f"threshold_e = {trips[code]:.4g}")
    if untrimmed is not None:
        print(f"untrimmed_e = {untrimmed:.4g}")
    print(f"code = {code}")
    print(f"baseline_mv = {(channel.baseline - VBL) * 1e3:.4g}")
    for name, value in small.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
