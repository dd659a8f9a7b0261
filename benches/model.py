#!/usr/bin/env python3
"""The model bench: block simulations at the corner, the real-number model in Icarus, its gain
against the transistors'.

    python3 benches/model.py                # a command bench (signoff)
    python3 benches/model.py sine N         # outside CI: a one-cycle sine of N samples, transistors against the model
    python3 benches/model.py long RUN_DIR N # outside CI: the model's records over N samples from a run's parameters
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicerun import ROOT, BenchError, env, run, source  # noqa: E402
from readout_levels import run_levels  # noqa: E402

if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from budget import design  # noqa: E402
from budget.resolution import mdc  # noqa: E402
import resolution_post  # noqa: E402

C_SENSOR = 2e-12        # the bench's C1, C2 at rest
C_P = 5e-12             # parasitics per side
T_S, BW, F_CHOP = design.T_S, design.BW, design.F_CHOP
FS = 1.0 / T_S
N_REC = 65536           # samples in a spectral record
CYCLES = 29             # sine cycles in it: 221.25 Hz
SIG_BINS = 4            # the window's main lobe, each side
DC_BINS = 4             # bins 0 to 3
V_FIT = 0.5             # the OTA's fit: the full scale's output, +-0.5 pF at up to 1 mV/fF
MIM = "sky130_fd_pr__cap_mim_m3_1"
# ctn's MIM by the nodes they join: (side p, side n)
ROLES = {"c_a": (("senp", "outn"), ("senn", "outp")),
         "c_r": (("senp", "refd"), ("senn", "refd")),
         "c_cds": (("senp", "bp"), ("senn", "bn"))}


def body_of(rel):
    """A deck's lines without its title and .end, for a command bench's own run."""
    lines = source(rel).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError(f"{rel} does not end with .end")
    return lines[1:-1]


# ---------------------------------------------------------------- capacitors
def ctn_mims(netlist):
    """The ctn's cap_mim_m3_1 instances: list of (node a, node b, w, l, count)."""
    with open(netlist) as f:
        text = re.sub(r"\n\+", " ", f.read())
    m = re.search(r"^\.subckt ctn\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"{netlist} has no .subckt ctn")
    out = []
    for line in m.group(0).splitlines():
        tok = line.split()
        if len(tok) < 4 or not tok[0].lower().startswith("x") or tok[3] != MIM:
            continue
        par = dict(t.lower().split("=", 1) for t in tok[4:] if "=" in t)
        try:
            w, l = float(par["w"]), float(par["l"])
            count = float(par.get("mf", 1)) * float(par.get("m", 1))
        except (KeyError, ValueError):
            raise BenchError(f"ctn: cannot read the size of '{line.strip()}'") from None
        out.append((tok[1].lower(), tok[2].lower(), w, l, count))
    if not out:
        raise BenchError(f"{netlist}: the ctn has no {MIM}")
    return out


def mim_caps(work, header, netlist):
    """C_A, C_R, C_CDS (F, the mean of the two sides) at the corner's MIM model."""
    mims = ctn_mims(netlist)
    sizes = sorted({(w, l) for _, _, w, l, _ in mims})
    body = []
    for i, (w, l) in enumerate(sizes):
        body += [f"xk{i} k{i} 0 {MIM} W={w:g} L={l:g} MF=1 m=1", f"vk{i} k{i} 0 dc 0 ac 1"]
    body += [".control", "set num_threads=1", "set numdgt=9", "ac lin 1 1k 1k"]
    for i in range(len(sizes)):
        body += [f"let c{i} = mean(mag(i(vk{i})) / (2*pi*frequency))",
                 f'echo "c_unit_{i} = $&c{i}"']
    body += [".endc"]
    got = run(work, "model_caps", "Maucap model: the ctn's MIM sizes at the corner", header,
              netlist, body, [f"c_unit_{i}" for i in range(len(sizes))])
    unit = {s: got[f"c_unit_{i}"] for i, s in enumerate(sizes)}
    caps = {}
    for role, sides in ROLES.items():
        per_side = []
        for a, b in sides:
            c = sum(n * unit[(w, l)] for x, y, w, l, n in mims if {x, y} == {a, b})
            if c <= 0.0:
                raise BenchError(f"ctn: no MIM between {a} and {b} ({role})")
            per_side.append(c)
        if abs(per_side[0] - per_side[1]) > 1e-3 * per_side[0]:
            raise BenchError(f"ctn: {role} differs between the sides: {per_side}")
        caps[role] = sum(per_side) / 2.0
    return caps


# ---------------------------------------------------------------- OTA
def ota_curve(work, header, netlist):
    """The OTA's input error e(v) = vid(v) - vid(0) for differential outputs v within the full
    scale's +-V_FIT, and the core's input capacitance per side: returns the coefficients E1..E5
    of e(v) = E1 v + ... + E5 v^5, the fit's worst residual and C_G (F)."""
    body = ([source("spice/core.spice"), source("benches/lib/core_dc.spice"),
             source("benches/lib/ota_open.spice"),
             "xdut inp inn outp outn vcm vbp vcp vcn vbn vbcm vdd 0 core_dc phase=2 chop=0",
             source("benches/lib/model_ota.spice")])
    run(work, "model_ota", "Maucap model: the OTA's static transfer in ph2", header, netlist,
        body, [])
    path = os.path.join(work, "model_ota_points.txt")
    try:
        with open(path) as f:
            rows = [line.split() for line in f if not line.startswith("*")]
        pts = np.array([[float(a), float(b)] for a, b in rows])
    except (OSError, ValueError):
        raise BenchError(f"{path}: not lines of 'vid vod'") from None
    if pts.shape != (25, 2) or not np.all(np.isfinite(pts)):
        raise BenchError(f"{path}: expected 25 finite points, got {len(pts)}")
    vid, vod = pts[:, 0], pts[:, 1]
    if np.any(np.diff(vod) <= 0.0):
        raise BenchError("model_ota: the OTA's output does not rise with its input")
    if vod[0] > -0.6 or vod[-1] < 0.6:
        raise BenchError(f"model_ota: the sweep reached only {vod[0]:.3f} to {vod[-1]:.3f} V")
    vid0 = float(np.interp(0.0, vod, vid))
    use = np.abs(vod) <= V_FIT
    if use.sum() < 10:
        raise BenchError(f"model_ota: fewer than 10 points within +-{V_FIT:g} V")
    x, e = vod[use], vid[use] - vid0
    basis = np.vstack([x ** k for k in range(1, 6)]).T
    coef, *_ = np.linalg.lstsq(basis, e, rcond=None)
    resid = float(np.max(np.abs(basis @ coef - e)))
    if coef[0] <= 0.0:
        raise BenchError(f"model_ota: the fitted small-signal error {coef[0]!r} is not positive")
    path = os.path.join(work, "model_ota_cg.txt")
    try:
        with open(path) as f:
            rows = [line.split() for line in f if not line.startswith("*")]
        c_g = float(rows[0][0]) if len(rows) == 1 and len(rows[0]) == 1 else None
    except (OSError, ValueError):
        c_g = None
    if c_g is None or not 0.0 < c_g < 20e-12:
        raise BenchError(f"{path}: not one input capacitance between 0 and 20 pF")
    return list(coef), resid, c_g


# ---------------------------------------------------------------- noise
def noise(work, header, netlist, temp_c, vex, caps):
    """Per-sample noise: the ph2 sample at the OTA's input (V rms) and the held charge (C rms),
    from the resolution deck and post through budget.mdc with this corner's capacitors."""
    rdir = os.path.join(work, "resolution")
    os.makedirs(rdir, exist_ok=True)
    got = run(rdir, "run", "Maucap model: the resolution bench's .op, .ac and .noise", header,
              netlist, body_of("benches/resolution.sp"),
              ["fc_hz", "bw1_hz", "inv_beta_ph2", "c_a_pf", "a_cm_v"])
    try:
        fig = resolution_post.figures(rdir, temp_c, vex)
    except resolution_post.PostError as err:
        raise BenchError(f"resolution post: {err}") from None
    c_in = fig["c_in_fit_pf"] * 1e-12
    c_0 = C_SENSOR + caps["c_r"] + C_P
    r = mdc((fig["sno_nv"] * 1e-9) ** 2, got["fc_hz"], got["bw1_hz"], temp_c + design.ZERO_C,
            caps["c_a"], c_0, caps["c_cds"], c_in, vex, T_S, F_CHOP, BW)
    share = 2.0 * BW * T_S          # in-band share of a sequence white from sample to sample
    c_tot = r["c_tot_pf"] * 1e-12
    sigma_w = r["ph2_af"] * 1e-18 * vex / c_tot / math.sqrt(share)
    sigma_qh = r["held_af"] * 1e-18 * vex / math.sqrt(share)
    return {"c_in": c_in, "sigma_w": sigma_w, "sigma_qh": sigma_qh, "mdc_af": r["mdc_af"],
            "mdc_res_af": fig["mdc_af"], "vcm": got["a_cm_v"]}


# ---------------------------------------------------------------- offset and the transistors' gain
def readout(work, header, netlist):
    """One readout staircase of 0, -0.5 and +0.5 pF: the offset left after CDS at C1 = C2 from
    level 0 (mean over its chop period, the part that follows the chop state, + in chop state 0),
    V at the output, and the transistors' gain from levels 1 and 2 (mV/fF)."""
    here = run_levels(work, "readout", header, netlist, [0.0, -0.5e-12, 0.5e-12])
    zero = here[0]
    v_os = zero["level_v"]
    v_os_chop = (zero["level_a_v"] - zero["level_b_v"]) / 2.0
    if abs((zero["level_a_v"] + zero["level_b_v"]) / 2.0 - v_os) > 1e-6:
        raise BenchError(f"readout: level 0's chop-state means {zero['level_a_v']!r} and "
                         f"{zero['level_b_v']!r} are not halves of its mean {v_os!r}")
    gain = here[2]["level_v"] - here[1]["level_v"]      # V over 1000 fF, in mV/fF
    return v_os, v_os_chop, gain


# ---------------------------------------------------------------- the model in Icarus
def write_params(path, corner, caps, coef, c_g, nz, v_os, v_os_chop, vex):
    vals = [("P_C_A", caps["c_a"]), ("P_C_R", caps["c_r"]), ("P_C_CDS", caps["c_cds"]),
            ("P_C_S", C_SENSOR), ("P_C_P", C_P), ("P_C_IN", nz["c_in"]), ("P_C_G", c_g),
            ("P_VEX", vex), ("P_VCM", nz["vcm"])]
    vals += [(f"P_E{k + 1}", c) for k, c in enumerate(coef)]
    vals += [("P_V_OS", v_os), ("P_V_OS_CHOP", v_os_chop), ("P_SIGMA_W", nz["sigma_w"]),
             ("P_SIGMA_QH", nz["sigma_qh"])]
    with open(path, "w") as f:
        f.write(f"// Maucap model at {corner}, from the model bench's block simulations\n")
        for name, value in vals:
            if not math.isfinite(value):
                raise BenchError(f"parameter {name} is {value!r}")
            f.write(f"localparam real {name} = {value:.12e};\n")
    return {name: float(f"{value:.12e}") for name, value in vals}


def compile_model(work):
    """Two images of the model's bench: noise on (seed 1) and off."""
    srcs = [os.path.join(ROOT, p) for p in ("model/maucap.sv", "rtl/sequencer.sv",
                                            "model/maucap_tb.sv")]
    images = {}
    for name, noise_on in (("noisy", 1), ("quiet", 0)):
        image = os.path.join(work, f"maucap_{name}.vvp")
        cmd = ["iverilog", "-g2012", "-Wall", "-I", work, "-s", "maucap_tb",
               f"-Pmaucap_tb.NOISE={noise_on}", "-Pmaucap_tb.SEED=1", "-o", image, *srcs]
        done = subprocess.run(cmd, capture_output=True, text=True)
        if done.returncode != 0 or done.stderr.strip():
            raise BenchError(f"iverilog failed (exit {done.returncode}): {done.stderr.strip()}")
        images[name] = image
    return images


def record(work, image, name, dc_f, amp_f, freq_hz, samples):
    """Runs the model's bench; returns (vout, chop) arrays of SAMPLES samples."""
    out = os.path.join(work, f"model_{name}.txt")
    cmd = ["vvp", "-n", image, f"+dc_f={dc_f!r}", f"+amp_f={amp_f!r}", f"+freq_hz={freq_hz!r}",
           f"+samples={samples}", f"+out={out}"]
    log = os.path.join(work, f"model_{name}.log")
    with open(log, "w") as f:
        done = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=work)
    with open(log) as f:
        text = f.read()
    if done.returncode != 0 or "error" in text.lower() or "$finish called" not in text:
        raise BenchError(f"model run {name} failed (exit {done.returncode}); see {log}")
    try:
        data = np.loadtxt(out, ndmin=2)
    except ValueError as err:
        raise BenchError(f"{out}: {err}") from None
    if data.shape != (samples, 2) or not np.all(np.isfinite(data)):
        raise BenchError(f"{out}: expected {samples} finite lines of 'vout chop'")
    return data[:, 0], data[:, 1]


def bin_powers(x):
    """Mean-square power in each one-sided bin under a 4-term Blackman-Harris window."""
    n = len(x)
    t = np.arange(n) / n
    w = (0.35875 - 0.48829 * np.cos(2 * np.pi * t) + 0.14128 * np.cos(4 * np.pi * t)
         - 0.01168 * np.cos(6 * np.pi * t))
    spec = np.fft.rfft(x * w)
    return 2.0 * np.abs(spec) ** 2 / (n * np.sum(w ** 2))


def band_split(p, sig_bin=None):
    """(signal power, in-band noise and distortion power) of the bin powers P of a record."""
    n_band = int(BW * 2 * (len(p) - 1) / FS)     # bins 1 .. n_band lie within 0 to BW
    keep = np.zeros(len(p), bool)
    keep[DC_BINS:n_band + 1] = True
    sig = 0.0
    if sig_bin is not None:
        lobe = slice(sig_bin - SIG_BINS, sig_bin + SIG_BINS + 1)
        sig = float(np.sum(p[lobe]))
        keep[lobe] = False
    noise = float(np.mean(p[keep])) * n_band
    return sig, noise


def model_figures(work, images, n_rec, corner, spectrum_file=None):
    """The model's gain (mV/fF, noise off), SNDR and DR (dB) and its mdc (aF) from records of
    N_REC samples; a coherent sine of an odd number of cycles near 221 Hz."""
    levels = []
    for i, x in enumerate((-0.5e-12, 0.5e-12)):
        v, chop = record(work, images["quiet"], f"level{i}", x, 0.0, 0.0, 8)
        # the readout's level takes chop state 0 in its first four samples, 1 in its last four
        if list(chop) != [0, 0, 0, 0, 1, 1, 1, 1]:
            raise BenchError(f"model level {i}: chop states {list(chop)}, not 0 0 0 0 1 1 1 1")
        levels.append(float(np.mean(v)))
    gain = levels[1] - levels[0]          # V over 1000 fF, in mV/fF
    cycles = 2 * int(CYCLES * n_rec / N_REC / 2) + 1
    if cycles - SIG_BINS < DC_BINS:
        raise BenchError(f"{n_rec} samples: the sine's {cycles} cycles would fall into the DC bins")
    f_in = cycles * FS / n_rec
    v_sine, _ = record(work, images["noisy"], "sine", 0.0, 0.45e-12, f_in, n_rec)
    v_full, _ = record(work, images["noisy"], "full", 0.0, 0.5e-12, f_in, n_rec)
    v_idle, chop_idle = record(work, images["noisy"], "idle", 0.0, 0.0, 0.0, n_rec)
    p_sine = bin_powers(v_sine)
    sig, nd = band_split(p_sine, cycles)
    fs_sig, _ = band_split(bin_powers(v_full), cycles)
    _, idle = band_split(bin_powers(v_idle))
    if spectrum_file:
        with open(spectrum_file, "w") as f:
            f.write(f"# Maucap model at {corner}: +-0.45 pF sine at {f_in:.6g} Hz, {n_rec} "
                    f"samples at {FS:g} Hz, 4-term Blackman-Harris; frequency (Hz), "
                    "bin power (V^2)\n")
            for k in range(1, len(p_sine)):
                f.write(f"{k * FS / n_rec:.6g} {p_sine[k]:.6e}\n")
    return {"gain": gain, "sndr_db": 10.0 * math.log10(sig / nd),
            "dr_db": 10.0 * math.log10(fs_sig / idle),
            "mdc_model_af": math.sqrt(idle) / (gain * 1e12) * 1e18,
            "var_idle": idle_variance(v_idle, chop_idle)}


def idle_variance(v, chop):
    """The sample variance of a record with no signal about each chop state's own mean (the
    offset's chop part is not noise)."""
    dev = np.empty_like(v)
    for state in (0, 1):
        part = chop == state
        if part.sum() < 2:
            raise BenchError(f"the idle record has {part.sum()} samples in chop state {state}")
        dev[part] = v[part] - v[part].mean()
    return float(np.sum(dev ** 2) / (len(v) - 2))


def model_variance(params):
    """The output's variance per sample from the model's own noise terms:
    ((C_TOT SIGMA_W)^2 + SIGMA_QH^2) / C_A^2."""
    c_0 = params["P_C_S"] + params["P_C_R"] + params["P_C_P"]
    c_x = c_0 + params["P_C_A"]
    c_tot = c_x + params["P_C_IN"] * (1.0 + c_x / params["P_C_CDS"])
    return ((c_tot * params["P_SIGMA_W"]) ** 2 + params["P_SIGMA_QH"] ** 2) / params["P_C_A"] ** 2


def characterise(work, header, netlist, corner, temp_c, vex):
    """The block simulations, the parameter file and the model's two images."""
    caps = mim_caps(work, header, netlist)
    coef, fit, c_g = ota_curve(work, header, netlist)
    nz = noise(work, header, netlist, temp_c, vex, caps)
    v_os, v_os_chop, gain_tr = readout(work, header, netlist)
    params = write_params(os.path.join(work, "maucap_params.svh"), corner, caps, coef, c_g, nz,
                          v_os, v_os_chop, vex)
    figures = {
        "mdc_af": nz["mdc_af"],
        "mdc_resolution_af": nz["mdc_res_af"],
        "c_a_pf": caps["c_a"] * 1e12,
        "c_r_pf": caps["c_r"] * 1e12,
        "c_cds_pf": caps["c_cds"] * 1e12,
        "c_in_fit_pf": nz["c_in"] * 1e12,
        "c_g_pf": c_g * 1e12,
        "ota_a0_db": -20.0 * math.log10(coef[0]),
        "ota_fit_uv": fit * 1e6,
        "offset_uv": v_os * 1e6,
        "offset_chop_uv": v_os_chop * 1e6,
    }
    return compile_model(work), figures, params, gain_tr


def sine_fit(v, cycles):
    """Least-squares sine of CYCLES cycles over the record: (amplitude, residual rms)."""
    k = np.arange(len(v))
    ph = 2 * np.pi * cycles * k / len(v)
    basis = np.vstack([np.sin(ph), np.cos(ph), np.ones(len(v))]).T
    coef, *_ = np.linalg.lstsq(basis, v, rcond=None)
    return float(np.hypot(coef[0], coef[1])), float(np.std(v - basis @ coef))


def thd_db(v, harmonics=slice(2, 6)):
    """Harmonics 2 to 5 (or HARMONICS) over the fundamental of a one-cycle coherent record (no
    window)."""
    p = np.abs(np.fft.rfft(v)) ** 2
    return 10.0 * math.log10(float(np.sum(p[harmonics])) / float(p[1]))


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value!r}")
        print(f"{name} = {value:.6g}")


def signoff_env():
    with open(env("SIGNOFF_HEADER")) as f:
        header = f.read()
    return (env("SIGNOFF_DIR"), header, env("SIGNOFF_NETLIST"), env("SIGNOFF_CORNER"),
            float(env("SIGNOFF_TEMP")), float(env("SIGNOFF_VEX")))


def bench():
    """The model bench (sign-off's rows sndr, model_gain, dynamic_range, model_noise)."""
    work, header, netlist, corner, temp_c, vex = signoff_env()
    images, figures, params, gain_tr = characterise(work, header, netlist, corner, temp_c, vex)
    m = model_figures(work, images, N_REC, corner, os.path.join(work, "model_spectrum.dat"))
    var_model = model_variance(params)
    print_figures({"sndr_db": m["sndr_db"], "dr_db": m["dr_db"],
                   "gain_match_pct": 100.0 * (m["gain"] / gain_tr - 1.0),
                   "noise_var_dev_pct": 100.0 * (m["var_idle"] / var_model - 1.0),
                   "noise_idle_uv": math.sqrt(m["var_idle"]) * 1e6,
                   "noise_model_uv": math.sqrt(var_model) * 1e6,
                   "gain_model_mv_per_ff": m["gain"], "gain_readout_mv_per_ff": gain_tr,
                   "mdc_model_af": m["mdc_model_af"], **figures})


def sine(n_rec):
    """A one-cycle +-0.45 pF sine of N_REC samples on the transistors (a moving sensor in charge
    form) and on the model without noise, sample against sample."""
    work, header, netlist, corner, temp_c, vex = signoff_env()
    images, figures, _, _ = characterise(work, header, netlist, corner, temp_c, vex)
    amp, f_in = 0.45e-12, FS / n_rec
    v_model, _ = record(work, images["quiet"], "sine1", 0.0, amp, f_in, n_rec)
    body = [source("spice/core.spice"), source("spice/readout.spice"),
            f".param sine_amp={amp!r} sine_f={f_in!r}", f"vnsamp nsamp 0 {n_rec}",
            source("benches/lib/readout_supplies.spice"), source("benches/lib/readout_tb.spice"),
            "xdut vdd vss vex senp senn mass outp outn ph1 ph1e ph2 ph2e chop init readout",
            source("benches/lib/model_sine.spice")]
    run(work, "readout_sine", "Maucap model: a sine on the readout's transistors", header,
        netlist, body, [])
    path = os.path.join(work, "model_sine_tr.txt")
    try:
        with open(path) as f:
            v_tr = np.array([float(line) for line in f if not line.startswith("*")])
    except (OSError, ValueError):
        raise BenchError(f"{path}: not lines of one number") from None
    if v_tr.shape != (n_rec,) or not np.all(np.isfinite(v_tr)):
        raise BenchError(f"{path}: expected {n_rec} finite samples, got {len(v_tr)}")
    a_tr, r_tr = sine_fit(v_tr, 1)
    a_mo, r_mo = sine_fit(v_model, 1)
    diff = v_model - v_tr
    print_figures({"sine_gain_match_pct": 100.0 * (a_mo / a_tr - 1.0),
                   "amp_readout_v": a_tr, "amp_model_v": a_mo,
                   "resid_readout_uv": r_tr * 1e6, "resid_model_uv": r_mo * 1e6,
                   "thd_readout_db": thd_db(v_tr), "thd_model_db": thd_db(v_model),
                   "h3_readout_db": thd_db(v_tr, slice(3, 4)),
                   "h3_model_db": thd_db(v_model, slice(3, 4)),
                   "diff_rms_uv": float(np.sqrt(np.mean(diff ** 2))) * 1e6,
                   "diff_max_uv": float(np.max(np.abs(diff))) * 1e6, **figures})


def long_records(run_dir, n_rec):
    """The model's spectra over N_REC samples, from a model bench run's parameter file."""
    run_dir = os.path.abspath(run_dir)
    params = os.path.join(run_dir, "maucap_params.svh")
    with open(params) as f:
        text = f.read()
    m = re.match(r"// Maucap model at (\w+),", text)
    if not m:
        raise BenchError(f"{params}: not a model bench's parameter file")
    work = os.path.join(run_dir, f"long_{n_rec}")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "maucap_params.svh"), "w") as f:
        f.write(text)
    images = compile_model(work)
    fig = model_figures(work, images, n_rec, m.group(1),
                        os.path.join(work, "model_spectrum.dat"))
    print(f"samples = {n_rec}")
    print_figures({"sndr_db": fig["sndr_db"], "dr_db": fig["dr_db"],
                   "mdc_model_af": fig["mdc_model_af"], "gain_model_mv_per_ff": fig["gain"]})


USAGE = """usage: model.py                  the model bench (run by signoff)
       model.py sine N           N samples of a one-cycle sine on transistors and model (signoff)
       model.py long RUN_DIR N   the model's spectra over N samples, from RUN_DIR's parameters"""


def samples_arg(text):
    try:
        n = int(text)
    except ValueError:
        raise BenchError(f"'{text}' is not a number of samples") from None
    if n < 64 or n % 2:
        raise BenchError(f"{n} samples: at least 64, and even")
    return n


if __name__ == "__main__":
    args = sys.argv[1:]
    try:
        if not args:
            bench()
        elif args[0] == "sine" and len(args) == 2:
            sine(samples_arg(args[1]))
        elif args[0] == "long" and len(args) == 3:
            long_records(args[1], samples_arg(args[2]))
        else:
            print(USAGE, file=sys.stderr)
            sys.exit(2)
    except (BenchError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
