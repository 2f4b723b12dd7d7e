"""Stimulus of the logic cosimulation case."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lynstage import calibration  # noqa: E402
from lynstage.logic_io import eprvcd_command  # noqa: E402

DECK = ROOT / "tests" / "cases" / "logic_cosim.sp"
PERIOD = 50e-9
VREFP, VREFN, VCM, VDD = 1.3, 0.5, 0.9, 1.8
LSB = (VREFP - VREFN) / 8192

# Doubled jumps 2 J_1 .. 2 J_16, large units first, odd values keep the half bit
JUMPS2 = [3341, 3337, 3330, 3326, 3319, 3315, 3308, 3304,
          3251, 3247, 3240, 3236, 3229, 3225, 3218, 3283]
OFFSETS = [(3, -2), (0, 1), (-4, 5), (7, 7), (-1, 0), (2, -6), (5, 3), (-3, -3),
           (1, 4), (-6, 2), (4, -1), (0, 0), (6, -5), (-2, 6), (3, 3), (-5, -4)]

# Normal conversions after the solve: (code, ones), one bubble at the end
NORMAL = ([(code, ones) for ones in range(16) for code in (-833, 0, 829)]
          + [(2047, 15), (-2048, 0), (-1, 7), (1, 8), (2047, 0), (-2048, 15)])
BUBBLE = (412, 0b000000001011011)


def calibration_codes():
    codes = []
    for target, (first, second) in zip(JUMPS2, OFFSETS):
        jump1 = target // 2
        jump2 = target - jump1
        a1 = jump1 // 2 + first
        a2 = jump2 // 2 + second
        codes += [a1, a1 - jump1, a2 - jump2, a2]
    return codes


def stimulus():
    """Code and decision mask of every conversion, counted from reset."""
    codes = calibration_codes()
    decisions = [calibration.forced_decisions(n) for n in range(calibration.CONVERSIONS)]
    for n in range(calibration.SOLVE_CONVERSIONS):
        codes.append(100 * n - 150)
        decisions.append((1 << (3 * n)) - 1)
    for code, ones in NORMAL:
        codes.append(code)
        decisions.append((1 << ones) - 1)
    codes.append(BUBBLE[0])
    decisions.append(BUBBLE[1])
    return codes, decisions


def _pwl(points):
    text = []
    line = "+"
    for time, value in points:
        item = f" {time * 1e9:.4f}n {value:.12g}"
        if len(line) + len(item) > 92:
            text.append(line)
            line = "+"
        line += item
    text.append(line)
    return text


def deck_text():
    codes, decisions = stimulus()
    count = len(codes)
    edge = 0.1e-9

    # Residue steps in amplify, back to zero in track
    outp = [(0.0, VCM)]
    outn = [(0.0, VCM)]
    for n, code in enumerate(codes):
        start = n * PERIOD
        half = code * LSB / 2
        for when, level in ((start + 30e-9, half), (start + 50.3e-9, 0.0)):
            outp += [(when, outp[-1][1]), (when + edge, VCM + level)]
            outn += [(when, outn[-1][1]), (when + edge, VCM - level)]

    # Decisions valid from 25 ns until pc falls
    lines = ["Stage logic through d_cosim with digital-level stimulus",
             "* Run from a folder that holds logic_io.sp with $ROOT filled in.",
             f".param vdd={VDD} vrefp={VREFP} vrefn={VREFN} vcm={VCM}",
             ".include logic_io.sp",
             "",
             "* Strobe and reset",
             "vstrobe strobe_source 0 pulse(0 {vdd} 48.45n 100p 100p 0.6n 50n)",
             "rstrobe strobe_source strobe 50",
             "vreset reset_source 0 pwl(0 0 10n 0 10.1n {vdd})",
             "rreset reset_source rst_n 50",
             "",
             "* Residue"]
    lines += ["voutp outp 0 pwl"] + _pwl(outp)
    lines += ["voutn outn 0 pwl"] + _pwl(outn)
    lines += ["", "* Decisions"]
    for k in range(1, 16):
        points = [(0.0, 0.0)]
        for n, mask in enumerate(decisions):
            if mask >> (k - 1) & 1:
                start = n * PERIOD
                points += [(start + 25e-9, 0.0), (start + 25e-9 + edge, VDD),
                           (start + 49.4e-9, VDD), (start + 49.4e-9 + edge, 0.0)]
        lines += [f"vd{k} d{k} 0 pwl"] + _pwl(points)
    ports = (["outp", "outn"] + [f"d{k}" for k in range(1, 16)] + ["rst_n", "strobe"]
             + [f"sel{k}" for k in range(1, 16)] + ["swap"]
             + [f"force{k}" for k in range(1, 16)] + ["force_en", "cal"])
    lines += ["", "* Logic"]
    line = "xlogic"
    for port in ports + ["logic_io"]:
        if len(line) + len(port) + 1 > 92:
            lines.append(line)
            line = "+"
        line += " " + port
    lines.append(line)

    # Control levels at mid-conversion
    probes = [("cal_first", "cal", 0), ("cal_after", "cal", 66), ("sel1_first", "sel1", 0),
              ("force1_b1", "force1", 1), ("force1_a1", "force1", 0), ("swap_last", "swap", 62),
              ("swap_before", "swap", 58), ("sel15_last", "sel15", 62),
              ("force_en_after", "force_en", 66)]
    lines += ["", ".control", f"tran 0.1n {count * PERIOD * 1e9 + 5:.0f}n",
              eprvcd_command("logic_cosim.vcd", controls=True)]
    for name, node, n in probes:
        lines.append(f"meas tran {name} find v({node}) at={n * PERIOD * 1e9 + 25:.0f}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Write the deck again after a change here
if __name__ == "__main__":
    DECK.write_text(deck_text())
    print(f"wrote {DECK}")
