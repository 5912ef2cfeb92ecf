# ============================================================================
# logic_cases.py   dllx4_ctrl cases closed around the loop model
# ============================================================================
import os
import traceback
from collections import deque
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

import checks
import results
from dllx4 import model

RECORDS = os.environ.get("DLLX4_LOGIC_RECORDS", "logic_records.jsonl")

CALLS_PER_CYCLE = 4
GUARD_WINDOW    = 64
CLOSE_TIMEOUT   = 64
LOCK_LIMIT      = 300
HARMONIC_SPREAD = 0.1
PLANT_SEED      = 1
MOVER_SEED      = 20261
SYNC_WINDOWS    = 100
STANDBY_CYCLES  = 200
LONG_STANDBY    = 1100
RELOCK_GOAL     = 20
RELOCK_LIMIT    = 40
PRESET_LIMIT    = 2e-3

CONTROLS = ("CALSEL", "STEP", "ARM", "PRESET", "EN", "BAND", "TEST")
ANALOG   = ("EARLY", "HALFEARLY", "INWIN", "FBDIV", "DUTYHI", "DUTYLO")
STATUS   = checks.ADDRESS["STATUS"]
STANDBY  = (1, 0, 0, 0, 0)


class CaseMiss(AssertionError):
    pass


# ----------------------------------------------------------------------------
# Harness around the Plant
# ----------------------------------------------------------------------------

class Harness:

    def __init__(self, dut, corner, fref, **plant_options):
        self.dut = dut
        self.corner = corner
        self.plant = model.Plant(corner, fref, seed=PLANT_SEED, **plant_options)
        self.params = self.plant.params
        self.set_frequency(fref)
        self.analog = {name.lower(): 0 for name in ANALOG}
        self.forced = {}
        self.mover = None
        self.fbdiv_delay = deque()
        self.cycle = 0
        self.unknown = 0
        self.status = checks.status_fields(0)
        self.seen = {name: 0 for name in checks.STATUS_BITS}
        self.trace = []
        self.controls = None
        self.closings = []
        self.half_tests = 0
        self.trials = []
        self.half_starts = []
        self.inwin_driven = []
        self.locks = []
        self.misses = []
        self.preset_start = None
        self.trial_vctrl = []

    def set_frequency(self, fref):
        self.fref = fref
        self.period = 1 / fref
        self.half_ps = round(2 * self.period * 1e12)

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
        return condition

    async def tick(self, write=None, read=None):
        """One logic cycle: inputs and register port set while CLKDIV4 is low."""
        dut = self.dut
        levels = dict(self.analog)
        levels.update(self.forced)
        if self.fbdiv_delay:
            self.fbdiv_delay.append(levels["fbdiv"])
            levels["fbdiv"] = self.fbdiv_delay.popleft()
        if self.mover is not None:
            levels["fbdiv"] = self.mover(levels["fbdiv"])
        for name in ANALOG:
            getattr(dut, name).value = levels[name.lower()]
        self.inwin_driven.append(levels["inwin"])

        if write is not None:
            dut.REGWRITE.value, dut.REGREAD.value = 1, 0
            dut.REGADDR.value, dut.REGWDATA.value = write
        else:
            dut.REGWRITE.value, dut.REGREAD.value = 0, 1
            dut.REGADDR.value = STATUS if read is None else read
            dut.REGWDATA.value = 0

        await Timer(self.half_ps, "ps")
        dut.CLKDIV4.value = 1
        await Timer(self.half_ps, "ps")
        dut.CLKDIV4.value = 0

        controls = self.sample_outputs()
        data = dut.REGRDATA.value
        if data.is_resolvable:
            data = data.to_unsigned()
        else:
            self.unknown += 1
            data = None
        if write is None and read is None and data is not None:
            was_locked = self.status["LOCKED"]
            self.status = checks.status_fields(data)
            for name, level in self.status.items():
                self.seen[name] |= level
            if self.status["LOCKED"] and not was_locked:
                self.locks.append(self.span())

        self.observe(controls)
        for _ in range(CALLS_PER_CYCLE):
            self.analog = self.plant(*controls)
        self.cycle += 1
        return data

    def sample_outputs(self):
        values = []
        for name in CONTROLS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.unknown += 1
                values.append(0)
            else:
                values.append(int(value))
        return tuple(values)

    def observe(self, controls):
        calsel, step, arm, preset, en, band, test = controls
        last = self.controls or (1, 0, 0, 1, 0, 8, 0)
        if preset and last[0] and not calsel:
            self.closings.append((self.cycle, band))
        # a restart from a far VCTRL: the level is placed as PRESET closes
        if preset and not last[3] and self.preset_start is not None:
            self.plant.vctrl, self.preset_start = self.preset_start, None
        if step and not last[1]:
            if preset:
                self.trials.append(band)
                self.trial_vctrl.append(self.plant.vctrl)
            else:
                self.half_tests += 1
        if calsel and not last[0] and not preset:
            self.half_starts.append(len(self.inwin_driven))
        self.trace.append(controls)
        self.controls = controls

    async def reset(self):
        dut = self.dut
        dut.RESETN.value = 0
        dut.CLKDIV4.value = 0
        for _ in range(3):
            await self.tick()
        dut.RESETN.value = 1
        self.cycle = 0
        self.trace.clear()
        self.inwin_driven.clear()
        self.half_starts.clear()

    async def restart(self):
        """A fresh plant and a second reset, as a part powered up again."""
        self.plant = model.Plant(self.corner, self.fref, seed=PLANT_SEED)
        self.analog = {name.lower(): 0 for name in ANALOG}
        self.controls, self.status = None, checks.status_fields(0)
        await self.reset()

    async def run_until(self, condition, limit):
        for _ in range(limit):
            await self.tick()
            if condition():
                return True
        return False

    async def write(self, name_or_address, data):
        address = checks.ADDRESS.get(name_or_address, name_or_address)
        await self.tick(write=(address, data))

    async def read(self, name_or_address):
        address = checks.ADDRESS.get(name_or_address, name_or_address)
        return await self.tick(read=address)

    async def stop_reference(self, seconds):
        calls = round(seconds / self.period)
        self.plant.set_reference(None)
        for _ in range(calls):
            self.analog = self.plant(*self.controls)
        await Timer(round(seconds * 1e12), "ps")
        self.plant.set_reference(self.fref)

    def span(self):
        return self.plant.delay / self.period

    def expected_search(self, fref=None):
        period = 1 / (fref or self.fref)
        early = [model.step_early(self.params, band, self.params.vpre, period)
                 for band in range(checks.BANDS)]
        return checks.search_outcome(early)

    async def lock(self, limit=LOCK_LIMIT):
        """Run to LOCKED and check that it is the correct lock."""
        locked = await self.run_until(lambda: self.status["LOCKED"], limit)
        if not locked:
            raise CaseMiss(f"no LOCKED within {limit} cycles (span {self.span():.3f} T)")
        span = self.span()
        if abs(span - 1) > HARMONIC_SPREAD:
            raise CaseMiss(f"LOCKED at a span of {span:.3f} T")
        return span

    async def hold(self, cycles):
        """Stay locked with no new flag raised."""
        before = dict(self.status)
        for _ in range(cycles):
            await self.tick()
            raised = [name for name in ("LOSTLOCK", "FALSELOCK", "CALFAIL")
                      if self.status[name] and not before[name]]
            if not self.status["LOCKED"] or raised:
                raise CaseMiss(f"lock dropped {self.cycle} cycles after reset: {self.flags()}")

    def flags(self):
        raised = [name for name, level in self.status.items() if level]
        return " ".join(raised) or "none"

    async def standby(self, cycles):
        """Enter standby from lock and stay; the band and VCTRL before and after."""
        band, vctrl = self.controls[5], self.plant.vctrl
        await self.write("CTRL", checks.ctrl_word(ENABLE=1, STANDBY=1))
        entered = len(self.trace)
        for _ in range(cycles):
            await self.tick()
        held = all(controls[:5] == STANDBY and controls[5] == band and controls[6] == 0
                   for controls in self.trace[entered:])
        self.check(held, f"controls in standby {sorted(set(self.trace[entered:]))}, band {band}")
        self.check(self.status["STANDBY"] and not self.status["LOCKED"], f"flags {self.flags()} in standby")
        return band, vctrl

    async def release(self):
        """Leave standby; reference cycles to the INWIN reading that stays and to LOCKED read."""
        await self.write("CTRL", checks.ctrl_word(ENABLE=1))
        released, inside = self.cycle, None
        for _ in range(RELOCK_LIMIT):
            await self.tick()
            inside = (inside or self.cycle) if self.analog["inwin"] else None
            if self.status["LOCKED"]:
                break
        else:
            raise CaseMiss(f"no LOCKED within {RELOCK_LIMIT} logic cycles of the release ({self.flags()})")
        inside = self.cycle if inside is None else inside
        return CALLS_PER_CYCLE * (inside - released), CALLS_PER_CYCLE * (self.cycle - released)

    def untouched(self, band, counts):
        """No band trial, closing or half-line test since counts, and the band kept."""
        now = (len(self.trials), len(self.closings), self.half_tests)
        self.check(now[:2] == counts[:2], f"trials and closings went from {counts[:2]} to {now[:2]}")
        self.check(self.controls[5] == band, f"band {self.controls[5]} after the relock, {band} before")
        return now[2] - counts[2]

    def counts(self):
        return len(self.trials), len(self.closings), self.half_tests

    def harmonic_locks(self):
        return [round(span, 3) for span in self.locks if abs(span - 1) > HARMONIC_SPREAD]


# ----------------------------------------------------------------------------
# Case records
# ----------------------------------------------------------------------------

async def run_case(dut, name, body, corner, fref, **plant_options):
    misses, detail = [], ""
    try:
        harness = Harness(dut, corner, fref, **plant_options)
        misses = harness.misses
        await harness.reset()
        detail = await body(harness)
        harness.check(harness.unknown == 0, f"{harness.unknown} unknown output samples")
    except CaseMiss as miss:
        misses.append(str(miss))
    except Exception as crash:  # noqa: BLE001
        # a crash of the case or the model is a miss of this case only
        frame = traceback.extract_tb(crash.__traceback__)[-1]
        misses.append(f"{type(crash).__name__}: {crash} ({Path(frame.filename).name}, line {frame.lineno})")
    passed = not misses
    text = "; ".join(misses + ([detail] if detail else []))
    results.write_record(RECORDS, name, passed, text)
    dut._log.info("%s %s: %s", name, "pass" if passed else "FAIL", text)


# ----------------------------------------------------------------------------
# Case bodies
# ----------------------------------------------------------------------------

async def cold_start(h):
    band, end_band, trials = h.expected_search()
    await h.lock()
    h.check(len(h.closings) == 1, f"{len(h.closings)} closings before LOCKED")
    h.check(h.trials == trials, f"trial bands {h.trials}, expected {trials}")
    h.check(h.closings[0][1] == band, f"closed at band {h.closings[0][1]}, expected {band}")
    h.check(h.status["CALDONE"], "CALDONE not set")
    h.check(h.status["OUTRANGE"] == end_band, f"OUTRANGE {h.status['OUTRANGE']}")
    closing = h.closings[0][0]
    h.check(h.cycle - closing <= CLOSE_TIMEOUT, f"LOCKED {h.cycle - closing} cycles after closing")
    lock_cycle = h.cycle
    await h.hold(3 * GUARD_WINDOW)
    return (f"band {band}, LOCKED {lock_cycle - closing} logic cycles after closing "
            f"({lock_cycle * CALLS_PER_CYCLE} reference cycles from reset), "
            f"span {h.span():.4f} T")


async def calibration_failure(h):
    band, end_band, _ = h.expected_search()
    failed = await h.run_until(lambda: h.status["CALFAIL"], 3 * 120)
    h.check(failed, f"no CALFAIL after {h.cycle} cycles ({len(h.closings)} closings, flags {h.flags()})")
    h.check(len(h.closings) <= 3, f"{len(h.closings)} closings")
    h.check(not h.seen["LOCKED"], f"LOCKED was set at spans of {[round(span, 3) for span in h.locks]} T")
    h.check(end_band, f"the search kept band {band}, not a failing end band")
    stopped_at = len(h.trace)
    for _ in range(40):
        await h.tick()
    quiet = all(controls[:5] == (1, 0, 0, 1, 0) for controls in h.trace[stopped_at:])
    h.check(quiet, "the sequencer did not stop at preset after CALFAIL")
    h.check(h.status["CALFAIL"], "CALFAIL did not stay set")
    h.check(h.status["OUTRANGE"], "OUTRANGE not set after CALFAIL")
    slowest, fastest = model.reach(h.params)
    ending = f"CALFAIL after {h.cycle - 40} cycles" if failed else "no CALFAIL"
    return (f"band {band}, {len(h.closings)} closings, {ending}, span at the end {h.span():.3f} T, "
            f"reach {slowest / 1e9:.3f} to {fastest / 1e9:.3f} GHz")


async def recover_from_failure(h):
    h.forced["inwin"] = 0
    failed = await h.run_until(lambda: h.status["CALFAIL"], 3 * 120)
    h.check(failed, f"no CALFAIL with INWIN held low ({len(h.closings)} closings)")
    attempts = len(h.closings)
    h.check(attempts == 3, f"{attempts} closings before CALFAIL")
    del h.forced["inwin"]
    for _ in range(8):
        await h.tick()
    h.check(h.status["CALFAIL"] and not h.status["LOCKED"], f"flags {h.flags()} with INWIN free")

    await h.write("CTRL", checks.ctrl_word(ENABLE=1, RECAL=1))
    await h.lock()
    h.check(not h.status["CALFAIL"], "CALFAIL stayed set after RECAL")

    await h.write("CTRL", checks.ctrl_word(ENABLE=0))
    for _ in range(8):
        await h.tick()
    idle = h.controls[:5] == (1, 0, 0, 1, 0) and not h.status["LOCKED"]
    h.check(idle, f"controls {h.controls[:5]}, flags {h.flags()} with ENABLE low")
    await h.write("CTRL", checks.ctrl_word(ENABLE=1))
    await h.lock()
    return f"CALFAIL after {attempts} closings with INWIN held low, relocked after RECAL and after ENABLE"


async def stopped_reference(h):
    await h.lock()
    await h.hold(GUARD_WINDOW + 8)
    await h.stop_reference(20e-9)
    vctrl = h.plant.vctrl
    lost = await h.run_until(lambda: h.status["LOSTLOCK"], 40)
    h.check(lost, "LOSTLOCK not set after the reference returned")
    start = h.cycle
    await h.lock()
    h.check(not h.status["CALFAIL"], "CALFAIL set")
    h.check(not h.harmonic_locks(), f"harmonic LOCKED at {h.harmonic_locks()} T")
    await h.hold(GUARD_WINDOW)
    return f"VCTRL {vctrl:.3f} V after the stop, relocked {h.cycle - GUARD_WINDOW - start} cycles after LOSTLOCK"


def harmonic_start(multiple):
    async def body(h):
        closed = await h.run_until(lambda: h.controls[4] == 1, LOCK_LIMIT)
        h.check(closed, "the loop never closed")

        # The model's loop gain at 3T is high enough to pull it off the
        # harmonic, so the bench pins the span until the logic has decided.
        tested_span = None
        for _ in range(2 * CLOSE_TIMEOUT):
            h.plant.start_at(multiple)
            tests = h.half_tests
            await h.tick()
            if h.half_tests > tests:
                tested_span = h.span()
            if h.status["FALSELOCK"] or h.status["LOCKED"]:
                break
        h.check(h.status["FALSELOCK"], f"no FALSELOCK at {multiple}T (flags {h.flags()})")
        h.check(tested_span is not None, "no half-line test was run")
        h.check(not h.seen["LOCKED"], f"LOCKED set at a span of {h.span():.3f} T")

        await h.lock()
        h.check(not h.harmonic_locks(), f"harmonic LOCKED at {h.harmonic_locks()} T")
        await h.hold(GUARD_WINDOW)
        tested = f"{tested_span:.3f}" if tested_span is not None else "none"
        return (f"half-line test at a span of {tested} T refused it, relocked at {h.span():.4f} T, "
                f"{len(h.closings)} closings")
    return body


async def slip_to_double(h):
    await h.lock()
    await h.hold(GUARD_WINDOW + 17)

    # INWIN is held true through the slip, so only the guard can see it
    h.plant.start_at(2)
    h.forced["inwin"] = 1
    inwin_low = 0
    for _ in range(2 * GUARD_WINDOW + 4):
        await h.tick()
        inwin_low += not h.analog["inwin"]
        if h.status["FALSELOCK"]:
            break
    del h.forced["inwin"]
    h.check(h.status["FALSELOCK"], f"no FALSELOCK within two guard windows (span {h.span():.3f} T)")
    h.check(not h.seen["LOSTLOCK"], "LOSTLOCK set")
    await h.lock()
    await h.hold(GUARD_WINDOW)
    return (f"FALSELOCK with INWIN held ({inwin_low} cycles in which the model's INWIN fell), "
            f"relocked at {h.span():.4f} T")


async def random_synchroniser(h):
    await h.lock()

    # The bench reads the guard's own window counter to place the FBDIV rises
    # on the last cycle of a window, where a one-cycle move crosses it.
    dut = h.dut
    phases = set()
    for _ in range(GUARD_WINDOW):
        await h.tick()
        if int(dut.fbdiv_rise.value):
            phases.add(int(dut.window_count.value) % 4)
    h.check(len(phases) == 1, f"FBDIV rises at window phases {sorted(phases)}")
    shift = (3 - min(phases, default=3)) % 4
    h.fbdiv_delay.extend([h.analog["fbdiv"]] * shift)
    h.mover = checks.EdgeMover(MOVER_SEED, level=h.analog["fbdiv"])

    counts = {}
    windows = 0
    while windows < SYNC_WINDOWS:
        await h.tick()
        if int(dut.window_count.value) == GUARD_WINDOW - 1 and h.status["LOCKED"]:
            count = int(dut.window_edges.value)
            counts[count] = counts.get(count, 0) + 1
            windows += 1
        if not h.status["LOCKED"] or h.status["FALSELOCK"]:
            break
    h.check(windows == SYNC_WINDOWS, f"lock lost after {windows} windows: {h.flags()}")
    h.check(set(counts) <= {15, 16, 17}, f"window counts {counts}")
    h.check(counts.get(15, 0) > 0 and counts.get(17, 0) > 0,
            f"window counts {counts} never reach 15 and 17, so the move is not exercised")

    h.plant.start_at(2)
    h.forced["inwin"] = 1
    caught = await h.run_until(lambda: h.status["FALSELOCK"], 2 * GUARD_WINDOW + 4)
    del h.forced["inwin"]
    h.check(caught, "no FALSELOCK after the slip to 2T with the moving synchroniser")
    spread = ", ".join(f"{count}: {counts[count]}" for count in sorted(counts))
    return (f"{windows} windows counting {{{spread}}}, {h.mover.moved} of {h.mover.edges} edges moved, "
            f"2T {'flagged' if caught else 'not flagged'}")


def self_test(expect_pass):
    async def body(h):
        await h.lock()
        await h.hold(40)
        await h.write("CTRL", checks.ctrl_word(ENABLE=1, SELFTEST=1))
        injections = []
        done = False
        for _ in range(4 * 32 + 16):
            await h.tick()
            test = h.controls[6]
            if not injections or injections[-1][0] != test:
                injections.append([test, 0])
            injections[-1][1] += 1
            if h.status["STDONE"]:
                done = True
                break
        h.check(done, "no STDONE")
        h.check(h.status["LOCKED"], "lock dropped during the self-test")
        order = [test for test, _ in injections]
        h.check(order[:3] == [1, 2, 0], f"TEST sequence {order}")
        h.check(all(length >= 32 for test, length in injections[:2]), f"injections {injections}")
        h.check(h.status["STPASS"] == expect_pass, f"STPASS {h.status['STPASS']}")
        plain = {"dutyhi": 0, "dutylo": 0}
        if "dutyhi" not in h.forced:
            duty = h.plant.duty_error
            plain = {"dutyhi": int(duty > model.DUTY_THRESHOLD), "dutylo": int(duty < -model.DUTY_THRESHOLD)}
        h.check(h.status["DUTYHI"] == plain["dutyhi"] and h.status["DUTYLO"] == plain["dutylo"],
                f"uninjected reading DUTYHI {h.status['DUTYHI']} DUTYLO {h.status['DUTYLO']}")
        ctrl = await h.read("CTRL")
        h.check(ctrl == checks.ctrl_word(ENABLE=1), f"CTRL reads {ctrl:#06x} after the self-test")
        return (f"STPASS {h.status['STPASS']}, DUTYHI {h.status['DUTYHI']}, DUTYLO {h.status['DUTYLO']}, "
                f"injections {[tuple(item) for item in injections]}")
    return body


async def stuck_monitor(h):
    h.forced.update({"dutyhi": 0, "dutylo": 0})
    return await self_test(expect_pass=0)(h)


async def reference_step(h):
    await h.lock()
    await h.hold(GUARD_WINDOW + 8)
    closings = len(h.closings)
    h.plant.set_reference(0.75e9)
    h.set_frequency(0.75e9)
    band, _, _ = h.expected_search()

    # the loop may pull in within its band or lose lock and search again
    for _ in range(2 * GUARD_WINDOW):
        await h.tick()
    await h.lock()
    restarted = len(h.closings) > closings
    if restarted:
        h.check(h.closings[-1][1] == band, f"relocked in band {h.closings[-1][1]}, expected {band}")
    h.check(not h.harmonic_locks(), f"harmonic LOCKED at {h.harmonic_locks()} T")
    h.check(not h.status["CALFAIL"], "CALFAIL set")
    await h.hold(GUARD_WINDOW)
    path = f"after LOSTLOCK {h.status['LOSTLOCK']} and a new search" if restarted else "within its band"
    return f"relocked at 0.75 GHz {path}, band {h.controls[5]}, span {h.span():.4f} T"


async def band_override(h):
    searched, _, _ = h.expected_search()
    await h.lock()
    chosen = searched - 1 if searched > 0 else 1
    await h.write("CTRL", checks.ctrl_word(ENABLE=1, BANDOVR=1))
    trials = len(h.trials)
    await h.write("BAND", chosen)
    await h.tick()
    h.check(h.controls[5] == chosen, f"BAND output {h.controls[5]} after writing {chosen}")
    await h.lock()
    h.check(len(h.trials) == trials, "the search ran under BANDOVR")
    h.check(h.closings[-1][1] == chosen, f"closed at band {h.closings[-1][1]}")
    read_back = await h.read("BAND")
    h.check(read_back == chosen, f"BAND reads {read_back}")
    ctrl = await h.read("CTRL")
    h.check(ctrl == checks.ctrl_word(ENABLE=1, BANDOVR=1), f"CTRL reads {ctrl:#06x}")

    await h.write("CTRL", checks.ctrl_word(ENABLE=1, RECAL=1))
    await h.lock()
    read_back = await h.read("BAND")
    h.check(read_back == searched, f"BAND reads {read_back} after RECAL, searched {searched}")
    return f"locked at written band {chosen}, then at searched band {searched} after RECAL"


async def cycles_to_loss(h, limit=16):
    """Cycles from INWIN forced low in lock to LOSTLOCK read back."""
    await h.hold(GUARD_WINDOW + 8)
    h.forced["inwin"] = 0
    for cycles in range(1, limit + 1):
        await h.tick()
        if h.status["LOSTLOCK"]:
            break
    del h.forced["inwin"]
    return cycles


async def lock_config(h):
    await h.lock()
    default_run = checks.trailing_run(h.inwin_driven[:h.half_starts[0]])
    default_loss = await cycles_to_loss(h)

    await h.restart()

    # the register port is held in reset until the synchroniser releases it
    for _ in range(4):
        await h.tick()
    await h.write("LOCKCFG", 0x0610)
    config = await h.read("LOCKCFG")
    h.check(config == 0x0610, f"LOCKCFG reads {config:#06x} after writing 0x0610")
    await h.lock()
    longer_run = checks.trailing_run(h.inwin_driven[:h.half_starts[0]])
    longer_loss = await cycles_to_loss(h)

    h.check(longer_run - default_run == 16 - 8,
            f"INWIN ran {default_run} cycles before the half-line test at count 8, {longer_run} at 16")
    h.check(longer_loss - default_loss == 6 - 4,
            f"LOSTLOCK {default_loss} cycles after INWIN fell at count 4, {longer_loss} at 6")
    return (f"INWIN ran {default_run} and {longer_run} cycles before the half-line test, "
            f"LOSTLOCK came {default_loss} and {longer_loss} cycles after INWIN fell")


async def bad_traffic(h):
    reference_length = 40 + LOCK_LIMIT
    await h.lock()
    while h.cycle < reference_length:
        await h.tick()
    reference = list(h.trace)

    await h.restart()
    for _ in range(8):
        await h.tick()
    searching = h.controls[0] == 1 and h.controls[3] == 1
    await h.write(4, 0xffff)
    await h.write(15, 0xffff)
    await h.write("BAND", 3)
    unused = []
    for address in range(16):
        value = await h.read(address)
        if address > 3:
            unused.append(value)
    await h.write("STATUS", 0)
    h.check(searching, "the traffic did not fall in the search")
    while h.cycle < reference_length:
        await h.tick()
    differ = checks.first_difference(h.trace, reference)
    h.check(differ is None, f"controls differ from the quiet run at cycle {differ}")
    h.check(all(value == 0 for value in unused), f"unused addresses read {unused}")
    band, _, _ = h.expected_search()
    registers = {name: await h.read(name) for name in ("CTRL", "BAND", "LOCKCFG")}
    expected = {"CTRL": checks.ctrl_word(ENABLE=1), "BAND": band, "LOCKCFG": 0x0408}
    h.check(registers == expected, f"registers {registers}, expected {expected}")
    return f"{reference_length} cycles identical to the quiet run, registers unchanged"


def standby_relock(cycles):
    async def body(h):
        await h.lock()
        await h.hold(GUARD_WINDOW + 8)
        counts = h.counts()
        band, vctrl = await h.standby(cycles)
        drift = h.plant.vctrl - vctrl
        inside, relock = await h.release()
        tests = h.untouched(band, counts)
        h.check(tests == 0, f"{tests} half-line tests in a short standby's relock")
        h.check(relock <= RELOCK_GOAL, f"relock took {relock} reference cycles, goal {RELOCK_GOAL}")
        h.check(abs(h.span() - 1) < HARMONIC_SPREAD, f"relocked at {h.span():.3f} T")
        await h.hold(GUARD_WINDOW + 8)
        return (f"standby {cycles * CALLS_PER_CYCLE} reference cycles, VCTRL drift {drift * 1e3:+.3f} mV, "
                f"INWIN back within {inside} and LOCKED read {relock} reference cycles after the release, band {band}")
    return body


async def long_standby(h):
    await h.lock()
    await h.hold(GUARD_WINDOW + 8)
    counts = h.counts()
    band, vctrl = await h.standby(LONG_STANDBY)
    drift = h.plant.vctrl - vctrl
    inside, relock = await h.release()
    tests = h.untouched(band, counts)
    h.check(tests == 1, f"{tests} half-line tests after a standby past the logic's bound, expected 1")
    h.check(abs(h.span() - 1) < HARMONIC_SPREAD, f"relocked at {h.span():.3f} T")
    await h.hold(GUARD_WINDOW + 8)
    return (f"standby {LONG_STANDBY * CALLS_PER_CYCLE} reference cycles, VCTRL drift {drift * 1e3:+.3f} mV, "
            f"half-line test run, INWIN back within {inside} and LOCKED read {relock} reference cycles "
            f"after the release, band {band}")


async def standby_before_lock(h):
    band, _, trials = h.expected_search()
    for _ in range(4):
        await h.tick()
    await h.write("CTRL", checks.ctrl_word(ENABLE=1, STANDBY=1))
    entered = await h.run_until(lambda: h.status["STANDBY"], LOCK_LIMIT)
    h.check(entered, f"no standby within {LOCK_LIMIT} cycles ({h.flags()})")
    h.check(h.trials == trials, f"trial bands {h.trials}, expected {trials}")
    h.check(h.half_tests == 1, f"{h.half_tests} half-line tests before standby")
    h.check(h.controls[:5] == STANDBY and h.controls[5] == band, f"controls {h.controls} in standby")
    h.check(abs(h.span() - 1) < HARMONIC_SPREAD, f"standby entered at a span of {h.span():.3f} T")
    counts = h.counts()
    for _ in range(STANDBY_CYCLES):
        await h.tick()
    inside, relock = await h.release()
    h.untouched(band, counts)
    h.check(relock <= RELOCK_GOAL, f"relock took {relock} reference cycles, goal {RELOCK_GOAL}")
    await h.hold(GUARD_WINDOW + 8)
    return (f"request held through the search and the lock qualification, standby entered at band {band}, "
            f"LOCKED read {relock} reference cycles after the release")


async def standby_from_lock(h):
    """Lock, hold past a guard window, then stand by for the usual time."""
    await h.lock()
    await h.hold(GUARD_WINDOW + 8)
    await h.standby(STANDBY_CYCLES)


async def standby_reset(h):
    band, _, trials = h.expected_search()
    await standby_from_lock(h)
    searched = len(h.trials)
    await h.reset()
    for _ in range(4):
        await h.tick()
    ctrl = await h.read("CTRL")
    h.check(ctrl == checks.ctrl_word(ENABLE=1), f"CTRL reads {ctrl:#06x} after reset in standby")
    await h.lock()
    h.check(h.trials[searched:] == trials, f"trial bands {h.trials[searched:]} after reset, expected {trials}")
    h.check(not h.status["STANDBY"], "STANDBY set after reset")
    await h.hold(GUARD_WINDOW)
    return f"reset in standby cleared the request, searched again and locked at band {h.controls[5]} ({band} expected)"


async def standby_recal(h):
    band, _, trials = h.expected_search()
    await standby_from_lock(h)
    searched, closings = len(h.trials), len(h.closings)
    await h.write("CTRL", checks.ctrl_word(ENABLE=1, RECAL=1, STANDBY=1))
    entered = await h.run_until(lambda: h.status["STANDBY"], LOCK_LIMIT)
    h.check(entered, f"no standby again within {LOCK_LIMIT} cycles of RECAL ({h.flags()})")
    h.check(h.trials[searched:] == trials, f"trial bands {h.trials[searched:]} after RECAL, expected {trials}")
    h.check(len(h.closings) == closings + 1, f"{len(h.closings) - closings} closings after RECAL")
    counts = h.counts()
    inside, relock = await h.release()
    h.untouched(band, counts)
    h.check(relock <= RELOCK_GOAL, f"relock took {relock} reference cycles, goal {RELOCK_GOAL}")
    await h.hold(GUARD_WINDOW)
    return (f"RECAL in standby searched again to band {band}, returned to standby, "
            f"LOCKED read {relock} reference cycles after the release")


async def failed_relock(h):
    band, _, trials = h.expected_search()
    await standby_from_lock(h)
    searched, closings, locks = len(h.trials), len(h.closings), len(h.locks)
    h.forced["inwin"] = 0
    await h.write("CTRL", checks.ctrl_word(ENABLE=1))
    released = h.cycle
    restarted = await h.run_until(lambda: h.controls[3] == 1, 2 * RELOCK_LIMIT)
    h.check(restarted, "no preset after a relock with INWIN held low")
    waited = h.cycle - released
    h.check(len(h.locks) == locks, "LOCKED with INWIN held low")
    del h.forced["inwin"]
    await h.lock()
    h.check(h.trials[searched:] == trials, f"trial bands {h.trials[searched:]} after the failed relock")
    h.check(len(h.closings) == closings + 1, f"{len(h.closings) - closings} closings after the failed relock")
    h.check(not h.status["FALSELOCK"] and not h.status["CALFAIL"], f"flags {h.flags()}")
    await h.hold(GUARD_WINDOW)
    return (f"preset {waited} logic cycles after the release with INWIN held low, "
            f"searched again and locked at band {h.controls[5]} ({band} expected)")


async def slip_after_relock(h):
    band, _, trials = h.expected_search()
    await standby_from_lock(h)
    _, relock = await h.release()
    searched = len(h.trials)

    # INWIN is held true through the slip, so only the guard can see it
    h.plant.start_at(2)
    h.forced["inwin"] = 1
    caught = await h.run_until(lambda: h.status["FALSELOCK"], 2 * GUARD_WINDOW + 4)
    del h.forced["inwin"]
    h.check(caught, f"no FALSELOCK within two guard windows of the relock (span {h.span():.3f} T)")
    await h.lock()
    h.check(h.trials[searched:] == trials, f"trial bands {h.trials[searched:]} after FALSELOCK, expected {trials}")
    await h.hold(GUARD_WINDOW)
    return (f"LOCKED read {relock} reference cycles after the release, the slip to 2T flagged by the guard, "
            f"searched again and locked at band {h.controls[5]} ({band} expected)")


def restart_from(level):
    async def body(h):
        band, _, trials = h.expected_search()
        await h.lock()
        await h.hold(GUARD_WINDOW + 8)
        searched, closings = len(h.trials), len(h.closings)
        h.preset_start = level
        await h.write("CTRL", checks.ctrl_word(ENABLE=1, RECAL=1))
        await h.lock()
        h.check(h.preset_start is None, "PRESET never closed after RECAL")
        first = h.trial_vctrl[searched] - h.params.vpre if len(h.trial_vctrl) > searched else float("nan")
        h.check(abs(first) <= PRESET_LIMIT, f"VCTRL {first * 1e3:+.2f} mV from VPRE at the first trial")
        h.check(h.trials[searched:] == trials, f"trial bands {h.trials[searched:]}, expected {trials}")
        h.check(len(h.closings) == closings + 1, f"{len(h.closings) - closings} closings after RECAL")
        h.check(h.closings[-1][1] == band, f"closed at band {h.closings[-1][1]}, expected {band}")
        await h.hold(GUARD_WINDOW)
        return (f"RECAL with VCTRL at {level:.2f} V as PRESET closed, VCTRL {first * 1e3:+.3f} mV from VPRE "
                f"at the first trial, trial bands {h.trials[searched:]}, locked at band {band}")
    return body


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

CASES = {
    "cold_tt_750":        (cold_start,                  "tt", 0.75e9, {}),
    "cold_tt_1000":       (cold_start,                  "tt", 1.0e9,  {}),
    "cold_ss_750":        (cold_start,                  "ss", 0.75e9, {}),
    "cold_ss_1000":       (cold_start,                  "ss", 1.0e9,  {}),
    "cold_ff_750":        (cold_start,                  "ff", 0.75e9, {}),
    "cold_ff_1000":       (cold_start,                  "ff", 1.0e9,  {}),
    "calfail_600":        (calibration_failure,         "tt", 0.6e9,  {}),
    "calfail_1500":       (calibration_failure,         "tt", 1.5e9,  {}),
    "calfail_600_ff":     (calibration_failure,         "ff", 0.6e9,  {}),
    "calfail_1500_ss":    (calibration_failure,         "ss", 1.5e9,  {}),
    "calfail_slow_tt":    (calibration_failure,         "tt", 0.25e9, {}),
    "calfail_fast_tt":    (calibration_failure,         "tt", 2.5e9,  {}),
    "calfail_slow_ss":    (calibration_failure,         "ss", 0.14e9, {}),
    "calfail_fast_ss":    (calibration_failure,         "ss", 1.6e9,  {}),
    "calfail_slow_ff":    (calibration_failure,         "ff", 0.45e9, {}),
    "calfail_fast_ff":    (calibration_failure,         "ff", 4.0e9,  {}),
    "calfail_recover":    (recover_from_failure,        "tt", 1.0e9,  {}),
    "reference_stop":     (stopped_reference,           "tt", 1.0e9,  {}),
    "harmonic_2t":        (harmonic_start(2),           "tt", 1.0e9,  {}),
    "harmonic_3t":        (harmonic_start(3),           "tt", 1.0e9,  {}),
    "slip_2t":            (slip_to_double,              "tt", 1.0e9,  {}),
    "sync_random":        (random_synchroniser,         "tt", 1.0e9,  {}),
    "selftest_duty_plus": (self_test(expect_pass=1),    "tt", 1.0e9,  {"duty_error_pct": 2.5}),
    "selftest_duty_minus": (self_test(expect_pass=1),   "tt", 1.0e9,  {"duty_error_pct": -2.5}),
    "selftest_stuck":     (stuck_monitor,               "tt", 1.0e9,  {}),
    "reference_step":     (reference_step,              "tt", 1.0e9,  {}),
    "band_override":      (band_override,               "tt", 1.0e9,  {}),
    "lock_config":        (lock_config,                 "tt", 1.0e9,  {}),
    "bad_traffic":        (bad_traffic,                 "tt", 1.0e9,  {}),
    "standby_tt_750":     (standby_relock(STANDBY_CYCLES), "tt", 0.75e9, {}),
    "standby_tt_1000":    (standby_relock(STANDBY_CYCLES), "tt", 1.0e9,  {}),
    "standby_ss_750":     (standby_relock(STANDBY_CYCLES), "ss", 0.75e9, {}),
    "standby_ss_1000":    (standby_relock(STANDBY_CYCLES), "ss", 1.0e9,  {}),
    "standby_ff_750":     (standby_relock(STANDBY_CYCLES), "ff", 0.75e9, {}),
    "standby_ff_1000":    (standby_relock(STANDBY_CYCLES), "ff", 1.0e9,  {}),
    "standby_long_ff":    (long_standby,                "ff", 0.75e9, {}),
    "standby_unlocked":   (standby_before_lock,         "tt", 1.0e9,  {}),
    "standby_reset":      (standby_reset,               "tt", 1.0e9,  {}),
    "standby_recal":      (standby_recal,               "tt", 1.0e9,  {}),
    "standby_relock_fail": (failed_relock,              "tt", 1.0e9,  {}),
    "standby_slip_2t":    (slip_after_relock,           "tt", 1.0e9,  {}),
    "restart_low_tt":     (restart_from(0.1),           "tt", 1.0e9,  {}),
    "restart_high_tt":    (restart_from(0.6),           "tt", 1.0e9,  {}),
    "restart_low_ss":     (restart_from(0.1),           "ss", 1.0e9,  {}),
    "restart_high_ss":    (restart_from(0.6),           "ss", 1.0e9,  {}),
    "restart_low_ff":     (restart_from(0.1),           "ff", 1.0e9,  {}),
    "restart_high_ff":    (restart_from(0.6),           "ff", 1.0e9,  {}),
}


def make_test(name):
    body, corner, fref, options = CASES[name]

    async def case(dut):
        await run_case(dut, name, body, corner, fref, **options)

    case.__name__ = case.__qualname__ = name
    return cocotb.test(case)


for _name in CASES:
    globals()[_name] = make_test(_name)
