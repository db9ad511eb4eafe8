import json
import os
import pathlib
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from model import params as model_params, sampler  # noqa: E402

REF_PS = 2000
CK2_PS = 500

# register addresses
CONTROL = 0x00
STATUS = 0x04
CODES = 0x08
WAITS = 0x1C
TIMEOUT = 0x20
LOOP = 0x24
TRIM = 0x28
SCRATCH = 0x2C


class Rig:
    """The model's lane and the analog around rx_logic: clocks, rank bytes, comparator."""

    def __init__(self, dut, params, case):
        self.dut = dut
        self.params = params
        self.case = case
        self.lane = sampler.Lane(params, ppm=case.get("ppm", 0.0), rj_ui=case.get("rj_ui", 0.01),
                                 seed=case.get("seed", 1), start=case.get("start", 0.0))
        self.settle_ps = params.pi_settle * 1e12
        self.history = [(0.0, 0)]
        self.applied = []
        self.words = []
        self.ck2 = Clock(dut.ck2, CK2_PS, unit="ps")
        self.running = False
        self.ck2_starts = []
        self.ck2_stops = []
        self.cmp_mode = case.get("cmp", "model")
        self.bias_starts = case.get("bias", True)
        self.tasks = []
        self.pipeline = [(0, 0)] * logic.PIPELINE_WORDS

    def start(self):
        for coroutine in (self.clocks(), self.drive(), self.monitor(), self.comparator()):
            self.tasks.append(cocotb.start_soon(coroutine))

    def stop(self):
        for task in self.tasks:
            task.cancel()
        if self.running:
            self.ck2.stop()
            self.running = False

    def code_at(self, when):
        for time, code in reversed(self.history):
            if time <= when:
                return code
        return self.history[0][1]

    # ck2 runs once the bias has settled and the clocks have started after idle's release
    async def clocks(self):
        dut = self.dut
        en_rise = None
        while True:
            now = get_sim_time("ps")
            en, idle = int(dut.en.value), int(dut.idle.value)
            if en and en_rise is None:
                en_rise = now
            if not en:
                en_rise = None
            wanted = bool(en and not idle and self.bias_starts)
            if wanted and not self.running:
                start = max(en_rise + self.params.bias_settle * 1e12, now) + \
                    self.params.clock_start * 1e12
                wait = max(int(round(start - now)), 1)
                fired = await First(dut.en.value_change, dut.idle.value_change,
                                    Timer(wait, unit="ps"))
                if isinstance(fired, Timer):
                    self.ck2.start(start_high=False)
                    self.running = True
                    self.ck2_starts.append(get_sim_time("ps"))
                continue
            if not wanted and self.running:
                self.ck2.stop()
                self.running = False
                self.ck2_stops.append(now)
            await First(dut.en.value_change, dut.idle.value_change)

    # rank2 launches a byte of data and edge bits on every ck2 rise
    async def drive(self):
        dut = self.dut
        last = None
        data = edge = None
        while True:
            await RisingEdge(dut.ck2)
            now = get_sim_time("ps")
            if last is not None and now - last > CK2_PS:
                self.lane.skip((now - last - CK2_PS) * 1e-12)
            last = now
            code = logic.decode_code(int(dut.pi_t.value), int(dut.pi_s.value))
            if code != self.history[-1][1]:
                self.history.append((now - CK2_PS / 2, code))
            slot = int(dut.gearbox.count.value) & 3
            if slot == 0 or data is None:
                applied = self.code_at(now - self.settle_ps)
                bits = self.lane.word(applied)
                self.applied.append(applied)
                # the DEMUX and rank2 deliver a word about 0.75 word after its sampling
                self.pipeline.append(tuple(logic.pack(b) for b in bits))
                data, edge = self.pipeline.pop(0)
            dut.d.value = (data >> (8 * slot)) & 0xFF
            dut.e.value = (edge >> (8 * slot)) & 0xFF

    async def monitor(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_word)
            self.words.append((get_sim_time("ps"), len(self.applied), int(dut.word.value),
                               int(dut.prbs_checker.synced.value),
                               int(dut.prbs_checker.word_errors.value),
                               int(dut.cdr.locked.value)))

    # the clocked comparator answers for the trim code it saw on the previous clk_ref edge
    async def comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_ref)
            if not int(dut.cal_en.value):
                dut.cmp.value = 0
                continue
            trim = int(dut.trim.value)
            dut.cmp.value = logic.comparator(self.params, trim, self.cmp_mode)


async def reset(dut):
    dut.rst_n.value = 0
    dut.d.value = 0
    dut.e.value = 0
    dut.cmp.value = 0
    dut.idle_req.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    await ClockCycles(dut.clk_ref, 8)
    dut.rst_n.value = 1


async def write(dut, address, value):
    await RisingEdge(dut.clk_ref)
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = value
    await RisingEdge(dut.clk_ref)
    dut.penable.value = 1
    await RisingEdge(dut.clk_ref)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def read(dut, address):
    await RisingEdge(dut.clk_ref)
    dut.psel.value = 1
    dut.pwrite.value = 0
    dut.paddr.value = address
    await RisingEdge(dut.clk_ref)
    dut.penable.value = 1
    await RisingEdge(dut.clk_ref)
    value = int(dut.prdata.value)
    dut.psel.value = 0
    dut.penable.value = 0
    return value


async def until_words(rig, count, limit_ref):
    """Run until the rig has fetched count model words, or limit_ref clk_ref cycles pass."""
    for _ in range(0, limit_ref, 64):
        if len(rig.applied) >= count:
            return True
        await ClockCycles(rig.dut.clk_ref, 64)
    return len(rig.applied) >= count


def lock_figures(rig, params):
    """Lock word, wander and errors of a run, from the monitor's records and the model."""
    result = {"codes": list(rig.applied), "positions": list(rig.lane.positions)}
    locked = [fetched for _, fetched, _, _, _, lock in rig.words if lock]
    result["locked_word"] = locked[0] if locked else None
    result.update(logic.after_lock(rig.words, rig.applied, rig.lane.positions, params.ui,
                                   result["locked_word"]))
    return result


async def lock_case(dut, params, case):
    await reset(dut)
    rig = Rig(dut, params, case)
    rig.start()
    await until_words(rig, case["words"], 40 * case["words"] + 4000)
    result = lock_figures(rig, params)
    result["trim"] = int(dut.trim.value)
    result["ctle_g"] = int(dut.ctle_g.value)
    result["status"] = int(dut.status.value)
    result["hold"] = (await read(dut, LOOP)) & 7
    rig.stop()
    return result


async def calibration_case(dut, params, case):
    await reset(dut)
    rig = Rig(dut, params, case)
    rig.start()
    # past the sweep: 16 codes at the reset wait, then the clocks come up
    for _ in range(200):
        await ClockCycles(dut.clk_ref, 16)
        if int(dut.sequencer.current.value) > 2:
            break
    codes = await read(dut, CODES)
    result = {"trim": int(dut.trim.value), "ctle_g": int(dut.ctle_g.value),
              "status": int(dut.status.value), "signs": codes >> 16,
              "state": int(dut.sequencer.current.value)}
    rig.stop()
    return result


async def bias_case(dut, params, case):
    await reset(dut)
    rig = Rig(dut, params, case)
    rig.start()
    await ClockCycles(dut.clk_ref, case["cycles"])
    result = {"status": int(dut.status.value), "idle": int(dut.idle.value),
              "div_rst": int(dut.div_rst.value), "clk_word_edges": len(rig.words),
              "ck2_starts": len(rig.ck2_starts)}
    rig.stop()
    return result


async def wake_case(dut, params, case):
    await reset(dut)
    rig = Rig(dut, params, case)
    rig.start()
    await until_words(rig, case["words"], 40 * case["words"] + 4000)
    locked = [fetched for _, fetched, _, _, _, lock in rig.words if lock]
    await RisingEdge(dut.clk_ref)
    request = get_sim_time("ps")
    dut.idle_req.value = 1
    await Timer(int(round(case["idle"] * 1e12)), unit="ps")
    await RisingEdge(dut.clk_ref)
    dut.idle_req.value = 0
    wake = get_sim_time("ps")
    await ClockCycles(dut.clk_ref, case["after"])
    result = logic.wake_figures(rig.words, wake, REF_PS, case["after"])
    result.update({"request_ps": request, "wake_ps": wake, "locked_word": locked[0] if locked else None,
                   "ck2_stops": len(rig.ck2_stops), "ck2_starts": len(rig.ck2_starts),
                   "status": int(dut.status.value),
                   "wake_advance": (await read(dut, 0x14)),
                   "codes": list(rig.applied), "positions": list(rig.lane.positions)})
    rig.stop()
    return result


async def register_case(dut, params, case):
    await reset(dut)
    rig = Rig(dut, params, dict(case, bias=False))
    rig.start()
    values = {}
    for name, address in (("control", CONTROL), ("waits", WAITS), ("timeout", TIMEOUT),
                          ("loop", LOOP), ("trim", TRIM), ("scratch", SCRATCH)):
        values[name] = await read(dut, address)
    written = {}
    for pattern in (0xA5A55A5A, 0x5A5AA5A5):
        await write(dut, SCRATCH, pattern)
        written[f"scratch_{pattern:08x}"] = await read(dut, SCRATCH)
    await write(dut, LOOP, 0x0002A4)
    written["loop_0002a4"] = await read(dut, LOOP)
    await write(dut, LOOP, values["loop"])
    written["loop_restored"] = await read(dut, LOOP)
    written["unaligned"] = await read(dut, SCRATCH + 1)
    await write(dut, CONTROL, 0x0003_2A08)
    written["control_00032a08"] = await read(dut, CONTROL)
    await write(dut, CONTROL, 0)
    rig.stop()
    return {"reset": values, "written": written}


# the word domain's state read at each word clock, before the edge, as benches/closedloop_tb's
# wrapper writes it on transistors
RECORD = ("time_ps", "code", "manual", "run", "locked", "state", "word", "edges", "synced",
          "errors", "reseed")


def word_record(dut):
    return (get_sim_time("ps"), int(dut.cdr.code.value), int(dut.word_manual.value),
            int(dut.run.value), int(dut.cdr.locked.value), int(dut.sequencer.current.value),
            int(dut.word.value), int(dut.edges.value), int(dut.prbs_checker.synced.value),
            int(dut.prbs_checker.errors.value),
            int(int(dut.reseed_word.value) != int(dut.prbs_checker.reseed_seen.value)))


async def release_case(dut, params, case):
    """The loop released from a manual code (benches/closedloop.py): the manual trim and code
    written after reset with the waits and alignment window of the case, manual mode left once
    the word domain holds the code, so that the sequencer's acquisition starts the loop from it;
    a record every word clock until `after` words past lock, or `words` model words."""
    await reset(dut)
    rig = Rig(dut, params, case)
    rig.start()
    records = []

    async def monitor():
        while True:
            await RisingEdge(dut.clk_word)
            records.append(word_record(dut))

    task = cocotb.start_soon(monitor())
    while not int(dut.ref_rst_n.value):
        await RisingEdge(dut.clk_ref)
    control = (case["trim"] << 16) | (case["code"] << 8) | 0x8
    await write(dut, WAITS, (case["cal_wait"] << 16) | case["bias_wait"])
    await write(dut, LOOP, (case["window"] << 12) | (3 << 8) | (8 << 4) | 4)
    await write(dut, CONTROL, control | 0x4)
    for _ in range(4 * case["words"]):
        if records and records[-1][1] == case["code"] and int(dut.word_manual.value):
            break
        await RisingEdge(dut.clk_ref)
    await write(dut, CONTROL, control)
    for _ in range(40 * case["words"]):
        locked = [k for k, r in enumerate(records) if r[4]]
        if locked and len(records) > locked[0] + case["after"]:
            break
        if len(rig.applied) >= case["words"]:
            break
        await RisingEdge(dut.clk_ref)
    task.cancel()
    rig.stop()
    return {"fields": RECORD, "records": records, "codes": list(rig.applied),
            "trim": int(dut.trim.value), "ctle_g": int(dut.ctle_g.value)}


CASES = {"lock": lock_case, "calibration": calibration_case, "bias": bias_case, "wake": wake_case,
         "registers": register_case, "release": release_case}


@cocotb.test()
async def run_cases(dut):
    job = json.loads(pathlib.Path(os.environ["LOGIC_JOB"]).read_text())
    params = model_params.load(job["params"])
    cocotb.start_soon(Clock(dut.clk_ref, REF_PS, unit="ps").start())
    results = []
    for case in job["cases"]:
        result = await CASES[case["kind"]](dut, params, case)
        results.append({"case": case, "result": result})
        pathlib.Path(job["results"]).write_text(json.dumps(results))
