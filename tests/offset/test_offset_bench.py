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
.option method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"] + [
    f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]

LATCH = (ROOT / "circuits/sense_latch.sp").read_text()
PREDISCHARGE = (ROOT / "circuits/rbl_predischarge.sp").read_text()
BENCH = (ROOT / "benches/offset.sp").read_text()
SUBCKT = ".subckt sense_latch SAE RBL VREF Q VDD VSS"


def with_known_offset(text, volts):
    """The latch with a series source that lowers its vref gate by volts, so that it trips at vref - rbl = volts.

    The gates then sit where they sit in the plain latch, so the latch's own offset stays the same.
    """
    text = text.replace(SUBCKT, SUBCKT + f"\nVKNOWN VREF vref_gate {volts}")
    return re.sub(r"(?m)^(XM2 \S+) VREF ", r"\1 vref_gate ", text)


def with_inputs_swapped(text):
    return text.replace(SUBCKT, ".subckt sense_latch SAE VREF RBL Q VDD VSS")


def with_clock_stopped(text):
    return re.sub(r"(?m)^(XC1[NP] saeb) SAE ", r"\1 VSS ", text)


def with_output_stuck(text):
    text = text.replace(SUBCKT, SUBCKT + "\nXSTUCK Q VSS VDD VDD sg13_lv_pmos w=4u l=0.13u")
    return text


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
    deck = "\n".join([title, HEADER, latch, PREDISCHARGE, body])
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("\n".join(STARTUP) + "\n")
        Path(folder, "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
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
    """Rising and falling q delays from the bench's own measures."""
    third, fourth = one(log, "sae_fourth"), one(log, "sae_fifth")
    rise, fall = one(log, "q_rise"), one(log, "q_fall")
    return [(edge - (fourth if edge > fourth else third)) * 1e9 for edge in (rise, fall)]


def check_known_offset():
    base, _ = run(LATCH)
    shifted, _ = run(with_known_offset(LATCH, "20m"))
    difference = one(shifted, "offset_mv") - one(base, "offset_mv")
    assert abs(difference - 20) < 0.5, f"a known 20 mV offset reads {difference:.3f} mV"


def check_swapped_sign():
    base, _ = run(with_inputs_swapped(LATCH))
    shifted, _ = run(with_inputs_swapped(with_known_offset(LATCH, "20m")))
    difference = one(shifted, "offset_mv") - one(base, "offset_mv")
    # Swapped, the known source moves both gates down by 20 mV, and the latch's own offset with them by about 1 mV.
    assert abs(difference + 20) < 1.5, f"with swapped inputs the known 20 mV offset reads {difference:.3f} mV"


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


CHECKS = [check_known_offset, check_swapped_sign, check_no_decision_fails, check_decision_takes_slower_edge]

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
