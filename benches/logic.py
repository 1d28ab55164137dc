#!/usr/bin/env python3
# Logic bench
import os
import re
import shutil
import subprocess
import sys
import time

RTL = ["rtl/sync2.sv", "rtl/count_window.sv", "rtl/regs.sv", "rtl/band_search.sv",
       "rtl/cal.sv", "rtl/lock_det.sv", "rtl/seq.sv", "rtl/kokloop_ctrl.sv"]
MODEL = ["model/kokloop_params.sv", "model/bias_model.sv", "model/pfd_model.sv",
         "model/cp_model.sv", "model/lf_model.sv", "model/ring_model.sv",
         "model/phbuf_model.sv", "model/div_model.sv", "model/kokloop_model.sv"]

# Model parameters: hand-chosen, tt-like, not measured. Each case writes its
# set to its own file in the run folder. The ring has 64 bands from 250 MHz
# to 1.6 GHz at VI = 0.85 V, each bending down at both ends of VI.
V_MID = 0.85
KAPPA = 0.375          # K/f per volt at VI = V_MID: 300 MHz/V at 800 MHz
CURVE = -0.15          # f bends down at both ends of VI (1/V^2)
VI_POINTS = (0.35, 0.45, 0.65, 0.85, 1.05, 1.25, 1.35)
TAPS = [0.45 + k * 0.8 / 7 for k in range(8)]

COMMON = [
    ("vdd", "1.8"),
    ("bias_iref_i", "10e-6"),
    ("bias_iref_p", "20e-6"),
    ("bias_fref", "50e6"),
    ("bias_t_settle", "1.5e-6"),
    ("bias_vpre", " ".join("%.4f" % v for v in TAPS)),
    ("lf_c1", "60e-12"),
    ("lf_rp", "18e3"),
    ("lf_cp", "0.5e-12"),
    ("lf_cvp", "0.2e-12"),
    ("lf_rpre", "1e3"),
    ("lf_i_leak", "1e-9"),
    ("lf_vp0_off", "0.45 0 1.25 0"),
    ("cpi_up", "0.1 0 0.3 0.9 0.45 1 1.25 1 1.5 0.9 1.7 0"),
    ("cpi_dn", "0.1 0 0.3 0.9 0.45 1 1.25 1 1.5 0.9 1.7 0"),
    ("cpp_up", "0.1 0 0.3 0.9 0.45 1 1.25 1 1.5 0.9 1.7 0"),
    ("cpp_dn", "0.1 0 0.3 0.9 0.45 1 1.25 1 1.5 0.9 1.7 0"),
    ("cpi_csw_up", "0.25e-12"),
    ("cpi_csw_dn", "0.08e-12"),
    ("cpp_csw_up", "0.25e-12"),
    ("cpp_csw_dn", "0.08e-12"),
    ("pfd_t_delay", "100e-12"),
    ("pfd_t_reset", "300e-12"),
    ("pfd_window", "450e-12"),
    ("div_t_delay", "150e-12"),
    ("phbuf_t_out", "60e-12"),
    ("phbuf_t_tap", "50e-12"),
    ("ring_kpr", "0 0.85 0.4"),
]

# name: (what it holds, band frequency scale, ring gain scale, band shift in
# band steps, parameters replaced)
SETS = {
    "nominal":    ("the tt-like set", 1.0, 1.0, 0.0, {}),
    "slow_ring":  ("every band slowed to 0.4x: the top band ends below 800 MHz", 0.4, 1.0, 0.0, {}),
    "gain_low":   ("ring gain 0.5x the nominal (low end of a 6:1 spread)", 1.0, 0.5, 0.0, {}),
    "gain_high":  ("ring gain 3x the nominal (high end of a 6:1 spread)", 1.0, 3.0, 0.0, {}),
    "dc_low":     ("ring gain 0.06x: the count difference falls below 64", 1.0, 0.06, 0.0, {}),
    "dc_high":    ("ring gain 4x: the count difference exceeds 2047", 1.0, 4.0, 0.0, {}),
    "band_shift": ("band table shifted up half a band step", 1.0, 1.0, 0.5, {}),
    # about 1/20 of the integral pump's current at TRIM 51: the closed loop
    # holds the frequency with the detector's pulses 1 ns wide
    "leak":       ("C1 drained by 1.6 uA: lock held at a 1 ns phase error", 1.0, 1.0, 0.0,
                   {"lf_i_leak": "1.6e-6"}),
}

# name, parameter set, plusargs; the seeds fix the reset's phase against REF
CASES = [
    ("lock_n8", "nominal", ["+case=lock", "+n=8", "+seed=11"]),
    ("lock_n12", "nominal", ["+case=lock", "+n=12", "+seed=12"]),
    ("lock_n16", "nominal", ["+case=lock", "+n=16", "+seed=13"]),
    ("top_band", "slow_ring", ["+case=calfail", "+n=16", "+cause=1", "+seed=21"]),
    ("gain_low_n8", "gain_low", ["+case=lock", "+n=8", "+seed=31"]),
    ("gain_low_n12", "gain_low", ["+case=lock", "+n=12", "+seed=32"]),
    ("gain_low_n16", "gain_low", ["+case=lock", "+n=16", "+seed=33"]),
    ("gain_high_n8", "gain_high", ["+case=lock", "+n=8", "+seed=34"]),
    ("gain_high_n12", "gain_high", ["+case=lock", "+n=12", "+seed=35"]),
    ("gain_high_n16", "gain_high", ["+case=lock", "+n=16", "+seed=36"]),
    ("dc_low", "dc_low", ["+case=calfail", "+n=12", "+cause=4", "+seed=41"]),
    ("dc_high", "dc_high", ["+case=calfail", "+n=16", "+cause=5", "+seed=42"]),
    ("ref_step", "nominal", ["+case=ref_step", "+n=16", "+seed=51"]),
    ("n_change", "nominal", ["+case=n_change", "+n=16", "+seed=52"]),
    ("n_refused", "nominal", ["+case=n_refused", "+n=12", "+seed=53"]),
    ("perr_held", "nominal", ["+case=perr_held", "+n=16", "+seed=54"]),
    ("manual_band", "nominal", ["+case=manual", "+n=16", "+seed=55"]),
    ("phase_offset", "leak", ["+case=phase_offset", "+n=16", "+seed=56"]),
    ("band_shift_n13", "band_shift", ["+case=lock", "+n=13", "+seed=61"]),
    ("sync_sweep", "nominal", ["+case=sweep", "+n=16", "+seed=62"]),
]


class BenchError(Exception):
    pass


def say(text):
    print("logic: " + text, flush=True)


def band_line(band, f_scale, gain, shift):
    """One band's table: f at each VI point, around f_mid at V_MID."""
    f_mid = 250e6 * 6.4 ** ((band + shift) / 63.0) * f_scale
    pairs = []
    for v in VI_POINTS:
        x = v - V_MID
        f = f_mid * (1.0 + gain * (KAPPA * x + CURVE * x * x))
        if f <= 0:
            raise BenchError("band %d: f <= 0 at VI %.2f" % (band, v))
        pairs.append("%.2f %.5e" % (v, f))
    return "ring_f %d %s" % (band, " ".join(pairs))


def params_text(name):
    """The model parameter file of set NAME (model/README.md gives the format)."""
    what, f_scale, gain, shift, replaced = SETS[name]
    lines = ["# kokloop model parameters for the logic bench: %s." % what,
             "# Written by benches/logic.py from hand-chosen, tt-like numbers; not measured."]
    for key, value in COMMON:
        lines.append("%s %s" % (key, replaced.get(key, value)))
    for key in replaced:
        if key not in dict(COMMON):
            raise BenchError("set %s replaces %s, which the common set does not hold" % (name, key))
    for band in range(64):
        lines.append(band_line(band, f_scale, gain, shift))
    return "\n".join(lines) + "\n"


def read_case(text, name):
    """Checks, failed checks and whether case NAME ran to its end, from its vvp output."""
    passed = len(re.findall(r"^logic: %s ok: " % re.escape(name), text, re.M))
    failed = re.findall(r"^logic: %s FAIL: (.*)$" % re.escape(name), text, re.M)
    ends = re.findall(r"^logic: %s end: (\d+) checks, (\d+) failures" % re.escape(name), text, re.M)
    if len(ends) > 1:
        raise BenchError("case %s ended %d times" % (name, len(ends)))
    if not ends:
        return {"ended": False, "checks": passed + len(failed), "failed": failed}
    checks, failures = int(ends[0][0]), int(ends[0][1])
    if checks != passed + len(failed) or failures != len(failed):
        raise BenchError("case %s reports %d checks, %d failures, but printed %d and %d"
                         % (name, checks, failures, passed + len(failed), len(failed)))
    if checks == 0:
        raise BenchError("case %s ran no check" % name)
    return {"ended": True, "checks": checks, "failed": failed}


def read_reset(text):
    """Unknown output bits that the reset test counted."""
    found = re.findall(r"^reset: unknown_outputs (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError("the reset test printed %d counts of unknown outputs" % len(found))
    return int(found[0])


# Yosys's internal flop cells: an asynchronous reset or set carries its value
# (0 or 1) in the name, $_DFF_PN0_, $_DFFE_PN0P_; $_DFFSR*_ have both.
FLOP = re.compile(r"^\s*(\d+)\s+\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|DLATCH|SR)_(\w*)_\s*$")


def read_flops(text):
    """(flops, flops without an asynchronous reset) from Yosys's last stat."""
    start = text.rfind("Printing statistics")
    if start < 0:
        raise BenchError("the synthesis printed no statistics")
    total = unreset = 0
    for line in text[start:].splitlines():
        m = FLOP.match(line)
        if not m:
            continue
        count, kind, pol = int(m.group(1)), m.group(2), m.group(3)
        total += count
        if kind in ("DFF", "DFFE") and len(pol) >= 3 and pol[2] in "01":
            continue
        if kind in ("DFFSR", "DFFSRE"):
            continue
        unreset += count
    if total == 0:
        raise BenchError("the synthesis statistics list no flop")
    return total, unreset


def run_tool(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("the tool %s is missing" % command[0])
    with open(log, "w") as out:
        out.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def compile_bench(sources, top, binary, log):
    code, text = run_tool(["iverilog", "-g2012", "-s", top, "-o", binary] + sources, log)
    if code != 0:
        raise BenchError("iverilog failed on %s (see %s):\n%s" % (top, log, text[-2000:]))


def main():
    run = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(run, exist_ok=True)
    for path in RTL + MODEL + ["tb/logic_tb.sv", "tb/reset_tb.sv"]:
        if not os.path.isfile(path):
            raise BenchError("missing source %s" % path)
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError("the tool %s is missing" % tool)
    start = time.time()
    failures = 0

    # every flop of the logic has an explicit (asynchronous) reset
    say("synthesising kokloop_ctrl (yosys read_slang, synth) to count flops without a reset")
    script = "read_slang %s --top kokloop_ctrl; synth -top kokloop_ctrl -flatten; stat" % " ".join(RTL)
    code, text = run_tool(["yosys", "-p", script], os.path.join(run, "synth.log"))
    if code != 0:
        raise BenchError("yosys failed (see synth.log):\n%s" % text[-2000:])
    flops, unreset = read_flops(text)
    say("synthesis: %d flops, %d without an asynchronous reset" % (flops, unreset))
    if unreset:
        say("FAIL: %d flops have no reset" % unreset)
        failures += unreset

    # reset test: the logic alone
    say("compiling the reset test")
    compile_bench(RTL + ["tb/reset_tb.sv"], "reset_tb", os.path.join(run, "reset.vvp"),
                  os.path.join(run, "reset_compile.log"))
    code, text = run_tool(["vvp", "-n", os.path.join(run, "reset.vvp")],
                          os.path.join(run, "reset.log"))
    if code != 0:
        raise BenchError("the reset test stopped with code %d (see reset.log)" % code)
    unknown = read_reset(text)
    for line in text.splitlines():
        if line.startswith("reset: ") and "unknown_outputs" not in line:
            say(line[len("reset: "):])
    say("reset test: %d unknown output bits" % unknown)

    # the cases, each its own run of the loop bench with its own parameter file
    say("compiling the loop bench")
    binary = os.path.join(run, "logic.vvp")
    compile_bench(MODEL + RTL + ["tb/logic_tb.sv"], "logic_tb", binary,
                  os.path.join(run, "logic_compile.log"))
    ended = 0
    crashed = []
    for number, (name, params, args) in enumerate(CASES, 1):
        params_file = os.path.join(run, "params_%s.txt" % params)
        with open(params_file, "w") as out:
            out.write(params_text(params))
        say("case %d of %d: %s (%s, parameters %s)" % (number, len(CASES), name, " ".join(args), params))
        t0 = time.time()
        code, text = run_tool(["vvp", "-n", binary] + args + ["+name=" + name, "+params=" + params_file],
                              os.path.join(run, "case_%s.log" % name))
        for line in text.splitlines():
            if re.match(r"logic: %s (locked|.* (fail|locked),|band .* of the value|phase error|lock windows)"
                        % re.escape(name), line):
                say(line[len("logic: "):])
        result = read_case(text, name)
        for what in result["failed"]:
            say("%s FAIL: %s" % (name, what))
        failures += len(result["failed"])
        if code != 0 or not result["ended"]:
            failures += 1
            crashed.append(name)
            say("%s did not run to its end (code %d, see case_%s.log)" % (name, code, name))
        else:
            ended += 1
        say("%s: %d checks, %d failed, %.1f s" % (name, result["checks"], len(result["failed"]),
                                                  time.time() - t0))

    say("%d cases of %d ran to their end, %.1f s in all" % (ended, len(CASES), time.time() - start))
    print("failures = %d" % failures)
    print("cases = %d" % ended)
    print("unknown_outputs = %d" % unknown)
    sys.stdout.flush()
    if crashed:
        print("logic bench: simulation failed in %s" % ", ".join(crashed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
