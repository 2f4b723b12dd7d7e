"""Block simulations that give the model its parameters."""

import math
import os
import re
import subprocess
from pathlib import Path

from .units import unit_error_lines

ROOT = Path(__file__).resolve().parents[1]
VCMI_V = 1.1
LADDER_FEED_OHM = 50

# Forced states, each a sample and a long amplify phase
# The amplify phase runs 50 ns, over 12 time constants at ss_hot, so the
# residue is read both at the stage's strobe and after it has settled.
STATE_NS = 75.0
STROBE_NS = 48.5
SETTLED_NS = 73.5
AMPLIFY_START_NS = 24.0
ALPHA_INPUTS = (-0.05, 0.15)
SETTLE_FLOOR = 1e-5
STEP_V = 0.1


def forced_states():
    """(input in V, ones, swap) of every forced state, after one settling state."""
    walk = [((j - 7) * STEP_V, j, False) for j in range(16)]
    swap = [(7 * STEP_V, 14, True)]
    alpha = [(value, 8, False) for value in ALPHA_INPUTS]
    return [walk[0]] + walk + swap + alpha


def _pwl(values, rise_ns, fall_ns, high):
    """PWL of a level that is high from rise to fall in each state where it is set."""
    points = ["0 0"]
    for n, on in enumerate(values):
        if not on:
            continue
        start = n * STATE_NS
        points += [f"{start + rise_ns:.2f}n 0", f"{start + rise_ns + 0.1:.2f}n {high}",
                   f"{start + fall_ns:.2f}n {high}", f"{start + fall_ns + 0.1:.2f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def _input_pwl(states, vcm, sign):
    points = [f"0 {vcm + sign * states[0][0] / 2:.6f}"]
    for n, (value, _, _) in enumerate(states[1:], start=1):
        t = n * STATE_NS
        before = vcm + sign * states[n - 1][0] / 2
        points += [f"{t:.2f}n {before:.6f}", f"{t + 0.1:.2f}n {vcm + sign * value / 2:.6f}"]
    return "pwl(" + " ".join(points) + ")"


def supplies(corner, common_mode=False):
    """Supply, references and vcmi of a deck, each through 50 ohm."""
    levels = [("vrefp", corner["vrefp"]), ("vrefn", corner["vrefn"])]
    if common_mode:
        levels.append(("vcm", corner["vcm"]))
    levels.append(("vcmi", VCMI_V))
    lines = [f"vvdd vdd 0 {corner['vdd']}"]
    for name, value in levels:
        lines += [f"v{name} {name}_src 0 {value}", f"r{name} {name}_src {name} 50"]
    return "\n".join(lines)


def forced_deck(corner):
    """MDAC with its front switches, forced through the 16 units, no sub-ADC."""
    vdd = float(corner["vdd"])
    vcm = float(corner["vcm"])
    states = forced_states()
    count = len(states)
    drive = []
    for k in range(1, 16):
        high = [ones >= k for _, ones, _ in states]
        drive.append(f"vd{k} d{k}_src 0 {_pwl(high, 24.45, SETTLED_NS + 0.4, vdd)}\n"
                     f"rd{k} d{k}_src d{k} 50")
        drive.append(f"vdb{k} db{k}_src 0 {_pwl([not h for h in high], 24.45, SETTLED_NS + 0.4, vdd)}\n"
                     f"rdb{k} db{k}_src db{k} 50")
    swap = [s for _, _, s in states]
    d = " ".join(f"d{k}" for k in range(1, 16))
    db = " ".join(f"db{k}" for k in range(1, 16))
    reads = []
    for n in range(count):
        for name, at in (("strobe", STROBE_NS), ("settled", SETTLED_NS)):
            t = n * STATE_NS + at
            reads.append(f"meas tran {name}{n} find vres at={t:.2f}n")
            reads.append(f'echo "{name}_{n} = $&{name}{n}"')
    return f"""* lynstage MDAC forced through its units
.include {corner['header']}
.include {corner['netlist']}
.include {ROOT}/cells/wiring.sp
.include {ROOT}/cells/mdac.sp
.include {ROOT}/benches/next_stage.sp
.options reltol=3e-4 abstol=1e-10 klu

* supply and references, 50 ohm each
{supplies(corner)}
vlow low_src 0 0
rcal low_src cal 50

* phases through 50 ohm, amplify phase held 50 ns
vp1 p1_src 0 pulse(0 {vdd} 0.95n 100p 100p 21.4n {STATE_NS}n)
rp1 p1_src p1 50
vp1e p1e_src 0 pulse(0 {vdd} 0.95n 100p 100p 20.9n {STATE_NS}n)
rp1e p1e_src p1e 50
vp2 p2_src 0 pulse(0 {vdd} 23.95n 100p 100p {SETTLED_NS + 0.5 - 24.0:.1f}n {STATE_NS}n)
rp2 p2_src p2 50
vpr pr_src 0 pulse(0 {vdd} {STATE_NS - 0.75}n 100p 100p 1.3n {STATE_NS}n)
rpr pr_src pr 50

* forced decisions and swap
{chr(10).join(drive)}
vswap swap_src 0 {_pwl(swap, -0.7, STATE_NS - 0.7, vdd)}
rswap swap_src swap 50

* DC input of each state, 50 ohm a side
vinp inp_src 0 {_input_pwl(states, vcm, 1)}
rinp inp_src inp 50
vinn inn_src 0 {_input_pwl(states, vcm, -1)}
rinn inn_src inn 50

* front switches, their lines and the MDAC
xbootp inp bootbusp bootgatep p1 cal vdd 0 bootsw
xbootn inn bootbusn bootgaten p1 cal vdd 0 bootsw
xwire bootbusp bootbusn bootgatep bootgaten busp busn gatep gaten
+ rowbusp rowbusn rowgatep rowgaten 0 sampling_wiring
xmdac busp busn gatep gaten {d}
+ {db}
+ swap p1 p1e p2 pr vrefp vrefn vcmi outp outn vdd 0 mdac
xload outp outn p1 p2 vdd 0 next_stage

.control
set num_threads=1
save outp outn

* scale the units by their fixed errors
{unit_error_lines(corner['netlist'], core='xmdac.xcore')}

tran 0.5n {count * STATE_NS}n 0 1n
let vres = v(outp) - v(outn)
{chr(10).join(reads)}
quit
.endc
.end
"""


def ladder_deck(corner, shift=0.0):
    """Ladder taps at DC behind the bench feeds."""
    taps = " ".join(f"tap{i}" for i in range(1, 16))
    echo = "\n".join(f'echo "tap_{i} = $&v(tap{i})"' for i in range(1, 16))
    return f"""* lynstage ladder taps
.include {corner['header']}
.include {corner['netlist']}
vvdd vdd 0 {corner['vdd']}
vladp ladp_src 0 {float(corner['vrefp']) - shift:.6f}
rladp ladp_src ladp {LADDER_FEED_OHM}
vladn ladn_src 0 {float(corner['vrefn']) + shift:.6f}
rladn ladn_src ladn {LADDER_FEED_OHM}
vsel sel 0 0
xladder ladp ladn {taps}
+ {" ".join("sel" for _ in range(15))} calp caln vdd 0 ladder
rcalp calp 0 1g
rcaln caln 0 1g
.control
set num_threads=1
op
{echo}
quit
.endc
.end
"""


def bench_deck(corner, bench, reltol=None):
    """A project bench deck made to run on the corner's header and netlist."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    options = f".options reltol={reltol}\n" if reltol else ""
    return (f"{title}\n.include {corner['header']}\n.include {corner['netlist']}\n"
            f"{options}{body}")


def run(name, text, folder):
    """Run one deck in folder and return its output; fail on any error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"blocks: {name} at {folder.name} started", flush=True)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], stdout=out,
                                   stderr=subprocess.STDOUT, cwd=folder)
        _, status, usage = os.wait4(process.pid, 0)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    output = log.read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise RuntimeError(f"blocks: ngspice exited {code} in {name}, see {log}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            raise RuntimeError(f"blocks: {name} reported '{line.strip()}', see {log}")
    print(f"blocks: {name} took {minutes:.2f} CPU min", flush=True)
    return output, minutes


def values(output, names, source):
    """Numbers printed as 'name = number'; every name must be there exactly once."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", output, flags=re.M):
        if name in names:
            if name in found:
                raise ValueError(f"blocks: {source} printed {name} twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"blocks: {source} printed {name} = {value}") from None
            if not math.isfinite(found[name]):
                raise ValueError(f"blocks: {source} printed {name} = {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"blocks: {source} printed no {', '.join(missing[:4])}")
    return found


def mdac_parameters(states, strobe, settled, vref):
    """alpha, C_k/C_eq, offset and tau from the forced states' residues in volts.

    The first state only settles the circuit. States 1 to 16 walk the input
    from threshold to threshold with one more unit high each time, so each
    difference holds one unit and a known input step. State 17 swaps unit 16
    in for unit 15, and the last two give alpha at fixed decisions.
    """
    if not len(states) == len(strobe) == len(settled) == 20:
        raise ValueError("blocks: the forced run needs 20 states")
    (low, _, _), (high, _, _) = states[18], states[19]
    alpha = (settled[19] - settled[18]) / (high - low)
    if not 1.0 < alpha < 2.0:
        raise ValueError(f"blocks: alpha = {alpha:.4f} is not a residue gain")
    step = {}
    for j in range(15):
        value = settled[1 + j] - settled[2 + j] + alpha * STEP_V
        step[j + 1] = value / 2
    step[16] = step[15] + settled[17] - settled[15]
    ratios = [step[k] / vref for k in range(1, 17)]
    if min(ratios) <= 0 or max(ratios) / min(ratios) > 1.2:
        raise ValueError(f"blocks: unit ratios {ratios} are not 16 similar units")
    offsets = []
    for n in range(1, 17):
        value, ones, _ = states[n]
        signs = [1 if k <= ones else -1 for k in range(1, 16)]
        ideal = alpha * value - sum(s * r for s, r in zip(signs, ratios[:15])) * vref
        offsets.append(settled[n] - ideal)
    offset = sum(offsets) / len(offsets)
    # take tau from the median unsettled part at the strobe
    # A residue settled to within the solver's resolution gives tau as an upper
    # bound, from a floor of 1e-5.
    errors = [(settled[n] - strobe[n]) / settled[n] for n in range(1, 17)]
    ratio = sorted(errors)[len(errors) // 2]
    if not ratio < 0.5:
        raise ValueError(f"blocks: the residue settles by {1 - ratio:.4f} at the strobe")
    amplify_s = (STROBE_NS - AMPLIFY_START_NS) * 1e-9
    tau = amplify_s / math.log(1 / max(ratio, SETTLE_FLOOR))
    return {"alpha": alpha, "ratios": ratios, "offset": offset, "tau": tau,
            "t_amp": amplify_s, "settle_ratio": ratio}


def ladder_taps(output):
    taps = values(output, [f"tap_{i}" for i in range(1, 16)], "ladder")
    return [taps[f"tap_{i}"] for i in range(1, 16)]


def skew_seconds(output):
    """Worst comparator sampling instant after the MDAC's, from the skew deck."""
    return values(output, ["skew_ps"], "skew")["skew_ps"] * 1e-12


def noise_volts(output):
    """Input-referred rms noise, .noise plus kT/C, from the noise deck."""
    return values(output, ["input_uvrms"], "noise")["input_uvrms"] * 1e-6


def forced_parameters(output, vref):
    count = len(forced_states())
    names = [f"{kind}_{n}" for kind in ("strobe", "settled") for n in range(count)]
    found = values(output, names, "forced")
    strobe = [found[f"strobe_{n}"] for n in range(count)]
    settled = [found[f"settled_{n}"] for n in range(count)]
    return mdac_parameters(forced_states(), strobe, settled, vref)


def model_parameters(corner, folder, sampling=True):
    """Model parameters of one corner from its block simulations.

    Without sampling, the skew and noise runs are left out and both are set to
    zero, which is exact for static inputs with the model's noise off.
    """
    vref = float(corner["vrefp"]) - float(corner["vrefn"])
    minutes = 0.0
    output, spent = run("forced", forced_deck(corner), folder)
    mdac = forced_parameters(output, vref)
    minutes += spent
    output, spent = run("ladder", ladder_deck(corner), folder)
    taps = ladder_taps(output)
    minutes += spent
    skew = noise = 0.0
    if sampling:
        output, spent = run("skew", bench_deck(corner, "skew"), folder)
        skew = skew_seconds(output)
        for line in output.splitlines():
            if line.startswith("skew: "):
                print(line, flush=True)
        minutes += spent
        output, spent = run("noise", bench_deck(corner, "noise"), folder)
        noise = noise_volts(output)
        minutes += spent
    differences = [taps[i - 1] - taps[15 - i] for i in range(1, 16)]
    parameters = {"alpha": mdac["alpha"], "vref": vref, "lsb": vref / 8192,
                  "offset": mdac["offset"], "tau": mdac["tau"], "t_amp": mdac["t_amp"],
                  "skew": skew, "noise_v": noise}
    for k, ratio in enumerate(mdac["ratios"], start=1):
        parameters[f"ratio_{k}"] = ratio
    for i, value in enumerate(differences, start=1):
        parameters[f"threshold_{i}"] = value
        parameters[f"cal_input_{i}"] = value
    return parameters, minutes


def signoff_corner(bench):
    """Corner settings that signoff gives a command bench."""
    names = {"name": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "vrefp": "SIGNOFF_VREFP",
             "vrefn": "SIGNOFF_VREFN", "vcm": "SIGNOFF_VCM", "header": "SIGNOFF_HEADER",
             "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR"}
    corner = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if value is None:
            raise SystemExit(f"{bench}: {name} is not set; run this bench through signoff")
        corner[key] = value
    return corner


def print_parameters(parameters, sampling=True):
    """Model parameters as figures, in the units of the datasheet."""
    ratios = [parameters[f"ratio_{k}"] for k in range(1, 17)]
    thresholds = [parameters[f"threshold_{i}"] for i in range(1, 16)]
    print(f"block_alpha = {parameters['alpha']:.5f}")
    print(f"block_ratio_sum = {sum(ratios):.5f}")
    print(f"block_ratio_spread_pct = {100 * (max(ratios) - min(ratios)) / (sum(ratios) / 16):.3f}")
    print(f"block_offset_mv = {parameters['offset'] * 1e3:.3f}")
    print(f"block_tau_ns = {parameters['tau'] * 1e9:.3f}")
    if sampling:
        print(f"skew_ps = {parameters['skew'] * 1e12:.2f}")
        print(f"block_noise_uvrms = {parameters['noise_v'] * 1e6:.1f}")
    print(f"block_threshold_1_mv = {thresholds[0] * 1e3:.2f}")
    print(f"block_threshold_15_mv = {thresholds[14] * 1e3:.2f}")
