"""cintone testbench fixture and ngspice runner for the command benches."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import MeasureError  # noqa: E402

TOP_LEVELS = ["spice/cintone.spice"]

# Window references, set from the amplitude tables at tt, ss_cold and ff_hot
VTHL = 0.057
VTHH = 0.105

# ngspice reads these from .spiceinit in its working folder before the deck.
# One thread a run, and the compatibility mode that the kit's models need.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# d_cosim's Icarus shim prints this when ngspice rejects a time step after
# the logic has already advanced to it. The run goes on, and the logic's
# events are then off by at most the rejected step. One such step of
# 0.15 ns was seen in the band runs at ff_hot; a step above 1 ns, a
# thousandth of the 1 us clock, fails the run.
REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")
REVERSAL_LIMIT_S = 1e-9


class SimulationError(RuntimeError):
    """An ngspice run that failed or left a result out."""


def corner():
    """The corner that signoff set in the environment."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "name": os.environ.get("SIGNOFF_CORNER", ""),
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def circuit(code_source, extra="", vc_wave=None, vc_ac=False, vc_expression=None):
    """cintone with its specified source impedances and load.

    code_source is the netlist that drives code0..code4, sel, sample, latch and clear
    (fixed levels, or the calibration logic in d_cosim). Parameters: vc, en0
    and ten (enable level at the start, enable time), vthl, vthh. vc_wave, a
    list of (time, volts), replaces the fixed VC with a piecewise-linear one.
    vc_ac gives the fixed VC an AC value of 1, as the input of a .noise run.
    vc_expression, a behavioural-source expression, replaces the fixed VC too.
    """
    if vc_expression:
        vc_lines = f"bvc vcs 0 v = {vc_expression}\nbvcb vcbs 0 v = {{vdd}} - ({vc_expression})"
    elif vc_wave:
        points = " ".join(f"{t:.9g} {v:.6g}" for t, v in vc_wave)
        complement = " ".join(f"{t:.9g} {{vdd-{v:.6g}}}" for t, v in vc_wave)
        vc_lines = f"vvc vcs 0 pwl({points})\nvvcb vcbs 0 pwl({complement})"
    else:
        vc_lines = "vvc vcs 0 {vc}" + (" ac 1" if vc_ac else "") + "\nvvcb vcbs 0 {vdd-vc}"
    return f"""
* supplies and references, through their specified source impedances
vsup vsup 0 {{vdd}}
rsup vsup vdd 1
{vc_lines}
rvc vcs vc 1k
rvcb vcbs vcb 1k
ibias 0 ibias 10u
rbias ibias 0 10meg
vthl vthls 0 {{vthl}}
rthl vthls vthl 1k
vthh vthhs 0 {{vthh}}
rthh vthhs vthh 1k

* enable, 1 ns edge through 50 Ohm (en0 = 1 starts enabled)
ven ens 0 pwl(0 {{en0*vdd}} {{ten}} {{en0*vdd}} {{ten+1n}} {{vdd}})
ren ens en 50

{code_source}

xdut vdd 0 vc vcb ibias vthl vthh en code0 code1 code2 code3 code4 sel sample latch clear out cmp cintone

* output load
cload out 0 10p
rload out 0 100k
{extra}
"""


def fixed_codes():
    """Code pins held by parameters c0..c4 (0 or 1), comparator and detector clear idle, through 50 Ohm."""
    lines = ["* code held, comparator idle"]
    for bit in range(5):
        lines.append(f"vcode{bit} cs{bit} 0 {{c{bit}*vdd}}")
        lines.append(f"rcode{bit} cs{bit} code{bit} 50")
    lines.append("vidle idles 0 0")
    for pin in ("sel", "sample", "latch", "clear"):
        lines.append(f"r{pin} idles {pin} 50")
    return "\n".join(lines)


def code_params(code):
    """Parameter values c0..c4 for a code."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} outside 0 to 31")
    return {f"c{bit}": (code >> bit) & 1 for bit in range(5)}


def deck(title, body, control, params, top_level=True):
    """A whole deck with the corner's models and cells, and cintone's top level unless told not to."""
    env = corner()
    lines = [title, ".option method=gear", f".include {env['header']}", f".include {env['netlist']}"]
    if top_level:
        lines += [f".include {os.path.join(ROOT, path)}" for path in TOP_LEVELS]
    if params:
        lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    lines += [body, ".control", control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def time_reversals(lines):
    """The size in seconds of each d_cosim time reversal reported in an ngspice log."""
    matches = [REVERSAL.search(line) for line in lines]
    return [float(match.group(1)) - float(match.group(2)) for match in matches if match]


def run(name, text):
    """Run one deck in the run folder; return its log, or raise on any failure."""
    env = corner()
    path = os.path.join(env["dir"], name + ".sp")
    log = os.path.join(env["dir"], name + ".log")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(env["dir"], ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    print(f"{name}: running ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", path], cwd=env["dir"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    lines = output.splitlines()
    steps = time_reversals(lines)
    if steps:
        worst = max(steps)
        print(f"{name}: d_cosim reported {len(steps)} time reversal(s), the largest {worst * 1e9:.3f} ns "
              f"(limit {REVERSAL_LIMIT_S * 1e9:g} ns)", flush=True)
        if worst > REVERSAL_LIMIT_S:
            raise SimulationError(f"{name}: a d_cosim time reversal of {worst * 1e9:.3f} ns, above "
                                  f"{REVERSAL_LIMIT_S * 1e9:g} ns (see {log})")
    fatal = [line for line in lines
             if re.search(r"\berror\b|singular matrix|timestep too small|aborted", line, re.I)
             and "warning" not in line.lower() and not REVERSAL.search(line)]
    if fatal:
        raise SimulationError(f"{name}: {fatal[0].strip()} (see {log})")
    return output


def measured(output, name):
    """A meas or print result 'name = value' from an ngspice log."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.M)
    if not match:
        raise SimulationError(f"{name} missing from the ngspice output")
    return float(match.group(1))


def kicked(name, runs, params, length, kick_current, kick_time=1e-6, extra="", after="", probes=()):
    """Runs that start enabled from the operating point and kick Y once.

    Every run is in one ngspice process, so every run sees the same mismatch
    draw. runs is a list of parameter dicts applied in turn. extra adds
    circuit lines, after adds control lines at the end, and probes names
    more vectors to record. Returns a list of (t, OUT - VCM, probe values)
    and the ngspice log.
    """
    from measure import waveform

    env = corner()
    body = circuit(fixed_codes(), f"ikick 0 xdut.y pulse(0 {kick_current} {{kick}} 1n 1n 50n 1)\n{extra}")
    vectors = " ".join(["v(out)", "v(xdut.vcm)", *probes])
    lines = [f"save {vectors}"]
    for index, values in enumerate(runs):
        lines += [f"alterparam {key} = {value}" for key, value in values.items()]
        lines += ["reset", f"tran 10n {length} 0 10n", f"wrdata {name}{index}.txt {vectors}"]
    if after:
        lines.append(after)
    values = {"en0": 1, "ten": 1e-9, "kick": kick_time, "vthl": VTHL, "vthh": VTHH}
    values.update(params)
    values.update({key: value for key, value in runs[0].items() if key not in values})
    output = run(name, deck(f"cintone {name}", body, "\n".join(lines), values))
    records = []
    for index in range(len(runs)):
        t, (out, vcm, *values) = waveform.load(os.path.join(env["dir"], f"{name}{index}.txt"))
        records.append((t, out - vcm, values))
    return records, output


def fail(message):
    """Stop the bench with a message; signoff counts the run as failed."""
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def guarded(main):
    """Run a bench's main, turning measurement and simulation errors into a failed run."""
    try:
        main()
    except (SimulationError, MeasureError, ValueError) as error:
        fail(str(error))
