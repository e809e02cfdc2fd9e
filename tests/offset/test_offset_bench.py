#!/usr/bin/env python3
"""Checks of the offset bench's bisection and decision time against test copies of the sense latch."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(os.environ.get("PROJECT_ROOT", Path(__file__).resolve().parents[2]))
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
HEADER = f"""\
.lib {KIT}/models/cornerMOSlv.lib mos_tt
.lib {KIT}/models/cornerRES.lib res_typ
.lib {KIT}/models/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4 klu
.temp 27
.param vdd=1.2
"""
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [
    f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]

LATCH = (ROOT / "circuits/sense_latch.sp").read_text()
CELLS = [(ROOT / "circuits" / name).read_text() for name in ("rbl_predischarge.sp", "gc_cell.sp")]
BENCH = (ROOT / "benches/offset.sp").read_text()
SUBCKT = ".subckt sense_latch SAE RBL VREF Q VDD VSS"
GATES = {"vref": r"(?m)^(XM2 \S+) vlocal ", "rbl": r"(?m)^(XM1 \S+) RBL "}


def with_known_offset(text, volts, side):
    """The latch with a series source that lowers one input gate by volts.

    Lowered on the vref side, the latch trips at rbl - vref = -volts; on the rbl side, at +volts.
    The gates sit where they sit in the plain latch, so the latch's own offset stays the same.
    """
    found = re.search(GATES[side], text)
    assert found, f"no {side} input device in the latch"
    net = found.group(0).split()[-1]
    text = text.replace(SUBCKT, SUBCKT + f"\nVKNOWN {net} known_gate {volts}")
    return re.sub(GATES[side], r"\1 known_gate ", text)


def with_clock_stopped(text):
    return re.sub(r"(?m)^(XG1[NP] run_b) SAE ", r"\1 VSS ", text)


def with_output_stuck(text):
    return text.replace(SUBCKT, SUBCKT + "\nXSTUCK Q VSS VDD VDD sg13_lv_pmos w=4u l=0.13u")


def with_slow_edge(text, edge):
    """q through one more inverter pair whose rising or falling edge is weak."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("X"):
            line = " ".join("q_inner" if word == "Q" else word for word in line.split(" "))
        lines.append(line)
    weak_p, weak_n = ("0.15u l=0.5u", "1u l=0.13u") if edge == "rise" else ("2u l=0.13u", "0.15u l=1u")
    stage = (f"XS1N q_bar q_inner VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
             f"XS1P q_bar q_inner VDD VDD sg13_lv_pmos w=2u l=0.13u\n"
             f"XS2N Q q_bar VSS VSS sg13_lv_nmos w={weak_n}\n"
             f"XS2P Q q_bar VDD VDD sg13_lv_pmos w={weak_p}\n")
    return "\n".join(lines).replace(".ends sense_latch", stage + ".ends sense_latch")


def run(latch):
    """Log text and exit code of the bench around this latch."""
    title, _, body = BENCH.partition("\n")
    body = re.sub(r"(?m)^\.include (\S+)", lambda include: f".include {ROOT / 'benches' / include.group(1)}", body)
    deck = "\n".join([title, HEADER, latch, *CELLS, body])
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("\n".join(STARTUP) + "\n")
        Path(folder, "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    return done.stdout + done.stderr, done.returncode


def figure(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    return [float(value) for value in found]


def one(log, name):
    values = figure(log, name)
    if len(values) != 1:
        raise AssertionError(f"{name} printed {len(values)} times")
    return values[0]


def delays(log):
    """Falling and rising q delays from the bench's own measures."""
    fall = (one(log, "q_fall") - one(log, "sae_second")) * 1e9
    rise = (one(log, "q_rise") - one(log, "sae_third")) * 1e9
    return rise, fall


BASE = {}


def base_offset():
    if "offset" not in BASE:
        log, _ = run(LATCH)
        BASE["offset"] = one(log, "offset_mv")
    return BASE["offset"]


def check_known_offset():
    shifted, _ = run(with_known_offset(LATCH, "20m", "vref"))
    difference = one(shifted, "offset_mv") - base_offset()
    assert abs(difference + 20) < 1, f"20 mV off the vref gate reads {difference:.3f} mV"


def check_rbl_side_sign():
    shifted, _ = run(with_known_offset(LATCH, "20m", "rbl"))
    difference = one(shifted, "offset_mv") - base_offset()
    assert abs(difference - 20) < 1, f"20 mV off the rbl gate reads {difference:.3f} mV"


def check_no_decision_fails():
    for latch in (with_clock_stopped(LATCH), with_output_stuck(LATCH)):
        log, code = run(latch)
        assert not figure(log, "offset_mv"), "a latch that never decides printed an offset"
        assert code != 0 and re.search(r"(?m)^Error:", log), "a latch that never decides did not stop the run"


def check_decision_takes_slower_edge():
    for edge in ("rise", "fall"):
        log, _ = run(with_slow_edge(LATCH, edge))
        rise, fall = delays(log)
        slower = rise if edge == "rise" else fall
        assert slower > 1.2 * min(rise, fall), f"the test copy with a slow {edge} has no slow {edge} ({rise:.3f}, {fall:.3f})"
        assert abs(one(log, "decision_ns") - slower) < 1e-3, f"with a slow {edge} the decision is not the {edge} delay"


def check_missing_input_fails():
    log, code = run(LATCH.replace(SUBCKT, ".subckt sense_latch SAE RBL VREF VDD VSS"))
    assert code != 0 or not figure(log, "offset_mv"), "a latch with a missing port printed an offset"


CHECKS = [check_known_offset, check_rbl_side_sign, check_no_decision_fails, check_decision_takes_slower_edge,
          check_missing_input_fails]

if __name__ == "__main__":
    passed = failed = 0
    for check in CHECKS:
        try:
            check()
            passed += 1
            print(f"ok {check.__name__}")
        except AssertionError as error:
            failed += 1
            print(f"FAIL {check.__name__}: {error}")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
