import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from measure import BOLTZMANN, ModelError

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SOURCES = [HERE / "foupipe_model.sv", HERE / "foupipe_model_tb.sv", ROOT / "rtl" / "foupipe_align.sv"]

# RECORDS
SINE_SAMPLES = 4096
SINE_CYCLES = 211         # 2.06 MHz at 40 MS/s
NYQUIST_CYCLES = 2039     # 19.91 MHz
RAMP_SAMPLES = 32768
AMPLITUDE = 0.5 * 10 ** (-1 / 20)

# LOADS AND PHASES
# Budget values of the architecture, not simulated here.
PRED_LOAD = 0.6e-12
MAIN_LOAD = 0.5e-12
PLAIN_LOAD = 0.3e-12
PRED_SETTLE_NS = 8.5
MAIN_SETTLE_NS = 10.0

# STAGE-1 RESIDUE DECK
# Samples of mdac1_residue.sp by input and decision. Set A takes the even samples.
# The settled ones follow a sample of the same set and code, the changed ones
# follow one of the same set at the code below.
RESIDUE_INPUTS = {-1: -0.37, 0: 0.10, 1: 0.37}
SETTLED = {0: {-1: 4, 0: 8, 1: 14}, 1: {-1: 3, 0: 9, 1: 13}}
CHANGED = {0: {0: 6, 1: 10}, 1: {0: 5, 1: 11}}


# DECKS
def run_deck(name, folder, replacements):
    """Copy a deck of this folder into the run folder with its includes filled in, and run it."""
    text = (HERE / f"{name}.sp").read_text()
    for token, path in replacements.items():
        text = re.sub(rf"^\.include {token}$", f".include {path}", text, flags=re.MULTILINE)
    if re.search(r"^\.include [A-Z]+$", text, re.MULTILINE):
        raise ModelError(f"{name}.sp keeps an include that was not filled in")
    deck = folder / f"model_{name}.sp"
    deck.write_text(text)
    if not os.environ.get("SPICE_USERINIT_DIR") and not (folder / ".spiceinit").is_file():
        raise ModelError("no ngspice start-up file: SPICE_USERINIT_DIR is not set, so the device models would not load")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"model_{name}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"ngspice failed on {deck.name} (exit {result.returncode})")
    if re.search(r"simulation interrupted|timestep too small|doanalysis", log, re.IGNORECASE):
        raise ModelError(f"the simulation of {deck.name} failed, see {deck.name[:-3]}.log")
    return log


def amplifier(folder, includes):
    log = run_deck("amp_char", folder, includes)
    values = measure.printed(log, ["vbp_op", "vbpc_op", "vbnc_op", "vx_op", "gm", "cin", "input_density"])
    vin, vout = measure.read_sweep(folder / "amp_dc.txt")
    result = measure.amplifier_gain(vin, vout)
    result.update(amp_quiet=measure.quiet_output(vin, vout), gm=values["gm"], cin=values["cin"],
                  density=values["input_density"], vbp=values["vbp_op"], vbpc=values["vbpc_op"],
                  vbnc=values["vbnc_op"], vx=values["vx_op"])
    if not 0.1e-3 < result["gm"] < 100e-3 or not 1e-15 < result["cin"] < 1e-12:
        raise ModelError(f"gm {result['gm']:.3g} S or input capacitance {result['cin']:.3g} F is no amplifier's")
    return result


def stage1_residue(folder, includes, amp):
    bias = folder / "model_bias.spice"
    bias.write_text(f".param vbp_bias={amp['vbp']:.6f} vbpc_bias={amp['vbpc']:.6f} "
                    f"vbnc_bias={amp['vbnc']:.6f} vx_bias={amp['vx']:.6f}\n")
    log = run_deck("mdac1_residue", folder, dict(includes, BIAS=bias.name))
    names = [f"residue{sample}" for sample in range(2, 15)] + ["delay_a_ns", "delay_b_ns"]
    values = measure.printed(log, names)
    sets, changes = {}, {}
    for owner in (0, 1):
        codes = sorted(SETTLED[owner])
        sets[owner] = measure.residue_fit([RESIDUE_INPUTS[code] for code in codes], codes,
                                          [values[f"residue{SETTLED[owner][code]}"] for code in codes])
        gain, dac, offset = sets[owner]
        changes[owner] = {code: values[f"residue{sample}"] - (gain * RESIDUE_INPUTS[code] - dac * code + offset)
                          for code, sample in CHANGED[owner].items()}
    return sets, changes, values["delay_a_ns"], values["delay_b_ns"], bias


def tracking(folder, includes, bias):
    """Tracking lag of the voltage across Cs behind the source, on the sine of the sine bench."""
    run_deck("track_lag", folder, dict(includes, BIAS=bias))
    columns = measure.read_columns(folder / "track.txt", ["time", "source", "plate_a", "plate_b", "top_a", "top_b"])
    instants, tracked = measure.lag_samples(columns, supply())
    return measure.lag_fit(instants, tracked, columns["time"], columns["source"])


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None


# PARAMETERS
def parameters(amp, sets, changes, delays, bodies, seed, lag):
    """Model parameters from the block figures, capacitors read from the netlist."""
    kt = BOLTZMANN * (273.15 + float(os.environ.get("SIGNOFF_TEMP", "27")))
    set_cf = measure.capacitance(bodies, "mdac_set", r"XCFP\d+")
    set_cs = measure.capacitance(bodies, "mdac_set", r"XCSP\d+")
    c1 = measure.capacitance(bodies, "mdac_cds", r"XC1P\d+")
    plain_cf = measure.capacitance(bodies, "mdac_network", r"XCF[AB]P")
    plain_cs = measure.capacitance(bodies, "mdac_network", r"XCS[AB]P")
    comparator_in = measure.capacitance(bodies, "comparator", r"XCIP\d+")
    comparator_ref = measure.capacitance(bodies, "comparator", r"XCR1P")
    cin, gm, a0 = amp["cin"], amp["gm"], amp["amp_gain"]

    # FEEDBACK AND SETTLING
    # The main sets reach the amplifier input through C1 in series.
    pred_beta = set_cf / (set_cf + set_cs + cin + c1)
    series = c1 * cin / (c1 + cin)
    main_beta = set_cf / (set_cf + set_cs + series) * c1 / (c1 + cin)
    plain_beta = plain_cf / (plain_cf + plain_cs + cin)
    pred_tau = (PRED_LOAD + (1 - pred_beta) * set_cf) / (pred_beta * gm)
    main_tau = (MAIN_LOAD + (1 - main_beta) * set_cf) / (main_beta * gm)
    plain_tau = (PLAIN_LOAD + (1 - plain_beta) * plain_cf) / (plain_beta * gm)

    # NOISE ESTIMATES
    # kT/C of a set on both halves, the amplifier's .noise density over the closed-loop
    # noise bandwidth 1/(4 tau) on both halves, and in stages 1 and 2 the kT/C left on C1.
    # All are referred to the stage input through its gain of two.
    def stage_noise(sampled, beta, tau, stored=None):
        power = 2 * kt / sampled + 2 * amp["density"] ** 2 / beta ** 2 / (4 * tau) / 4
        if stored is not None:
            power += 2 * kt / stored / beta ** 2 / 4
        return float(np.sqrt(power))

    cds_noise = stage_noise(set_cf + set_cs, main_beta, main_tau, c1)
    plain_noise = stage_noise(plain_cf + plain_cs, plain_beta, plain_tau)

    # STAGES 1 AND 2
    # The residue deck measures what is left after CDS, so the model's own static
    # part, 1/(beta_main beta_pred A^2), is taken out of the fitted terms. Stage 2 is
    # the same cell and converts on main set A alone, so it takes the set-A terms.
    static = 1.0 / (1.0 - 1.0 / (main_beta * pred_beta * a0 ** 2))
    (gain_a, dac_a, offset_a), (gain_b, dac_b, offset_b) = sets[0], sets[1]
    params = {
        "amp_gain": a0, "amp_gain_slope": amp["amp_gain_slope"], "amp_gain_curve": amp["amp_gain_curve"],
        "amp_quiet": amp["amp_quiet"], "cds_ratio": cin / c1,
        "threshold_scale": comparator_ref / comparator_in / 0.25,
        "sample_delay_ns": delays[0], "sample_skew_ns": delays[1] - delays[0],
        "decision_ns": max(delays) + 1.0, "seed": seed,
        "track_lag_ns": lag["lag"] * 1e9, "track_weak_ns": lag["weak"] * 1e9, "track_width": lag["width"],
        "stage1_gain": gain_a * static, "stage1_dac": dac_a * static, "stage1_offset": offset_a * static,
        "stage1_gain_b": gain_b * static, "stage1_dac_b": dac_b * static, "stage1_offset_b": offset_b * static,
        "stage2_gain": gain_a * static, "stage2_dac": dac_a * static, "stage2_offset": offset_a * static,
    }
    for stage in (1, 2):
        params[f"stage{stage}_change_low"] = float(np.mean([changes[owner][0] for owner in (0, 1)]))
        params[f"stage{stage}_change_high"] = float(np.mean([changes[owner][1] for owner in (0, 1)]))
    for stage in range(1, 7):
        cds = stage <= 2
        cf, cs = (set_cf, set_cs) if cds else (plain_cf, plain_cs)
        if stage > 2:
            params[f"stage{stage}_gain"] = 1 + cs / cf
            params[f"stage{stage}_dac"] = 0.5 * cs / cf
        params[f"stage{stage}_beta"] = main_beta if cds else plain_beta
        params[f"stage{stage}_tau_ns"] = (main_tau if cds else plain_tau) * 1e9
        params[f"stage{stage}_settle_ns"] = MAIN_SETTLE_NS
        params[f"stage{stage}_noise"] = cds_noise if cds else plain_noise
        if cds:
            params[f"stage{stage}_pred_beta"] = pred_beta
            params[f"stage{stage}_pred_tau_ns"] = pred_tau * 1e9
            params[f"stage{stage}_pred_settle_ns"] = PRED_SETTLE_NS
    return params


def write_parameters(path, params):
    with open(path, "w") as out:
        out.write("# model parameters, written by model/characterise.py\n")
        for key, value in params.items():
            out.write(f"{key} = {value:.9g}\n")


def characterise(folder, header, netlist, seed=1):
    """Block simulations at the corner of the header, and the model parameters fitted to them."""
    folder, header, netlist = Path(folder), Path(header), Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
    includes = {"HEADER": header.resolve(), "NETLIST": netlist.resolve()}
    amp = amplifier(folder, includes)
    sets, changes, delay_a, delay_b, bias = stage1_residue(folder, includes, amp)
    lag = tracking(folder, includes, bias.name)
    params = parameters(amp, sets, changes, (delay_a, delay_b), measure.read_netlist(netlist), seed, lag)
    write_parameters(folder / "model.params", params)
    return params, amp, sets, lag


# AGREEMENT WITH A TRANSISTOR RUN
def header_of_run(deck, header):
    """The lines of a signoff deck ahead of its cell include: models, options, temperature, supply."""
    deck = Path(deck)
    if not deck.is_file():
        raise ModelError(f"{deck}: no such deck")
    lines = deck.read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise ModelError(f"{deck} has no '.include cells.spice' line")
    kept = lines[:lines.index(".include cells.spice")]
    if not any(line.startswith(".lib ") for line in kept):
        raise ModelError(f"{deck} has no model library ahead of its cells")
    Path(header).write_text("\n".join(kept) + "\n")
    return Path(header)


def convert_list(binary, params, folder, vin, slope=None):
    """Model codes of a list of inputs, one sample each, given at the model's sampling instant.

    Without slopes (V/s) every input is held over its instant.
    """
    folder = Path(folder)
    slope = np.zeros(len(vin)) if slope is None else np.asarray(slope, dtype=float)
    if slope.size != len(vin):
        raise ModelError(f"{slope.size} slopes for {len(vin)} inputs")
    listing = folder / "model_vin.txt"
    listing.write_text("".join(f"{value:.9f} {rate * 1e-9:.9f}\n" for value, rate in zip(vin, slope)))
    return convert(binary, params, folder / "model_codes.txt", "+mode=list", f"+list={listing}")


def agreement(folder, vin, slope, codes, first_set):
    """Model parameters from the run's own corner and cells, then the share of agreeing codes.

    vin and slope are the input and its slope at the sampling instant itself, so the model
    adds its whole tracking lag.
    """
    folder = Path(folder)
    header = header_of_run(folder / "run.sp", folder / "model_header.spice")
    params, _, _, _ = characterise(folder, header, folder / "cells.spice")
    params["first_set"] = first_set
    write_parameters(folder / "model_agree.params", params)
    model_codes = convert_list(compile_model(folder), folder / "model_agree.params", folder, vin, slope)
    return measure.agree_pct(model_codes, codes), model_codes


# MODEL RUNS
def compile_model(folder):
    binary = Path(folder) / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "foupipe_model_tb"]
                            + [str(path) for path in SOURCES], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def convert(binary, params_path, out_path, *arguments):
    """Codes of one model run; the run must end with its sample count and no fatal message."""
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}", f"+out={out_path}"]
                            + list(arguments), capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log.upper() or "samples = " not in log:
        raise ModelError(f"the model run {' '.join(arguments)} failed: {log.strip()[-400:]}")
    codes = np.loadtxt(out_path, dtype=int, ndmin=1)
    expected = int(re.search(r"samples = (\d+)", log).group(1))
    if codes.size != expected:
        raise ModelError(f"the model wrote {codes.size} codes of {expected}")
    return codes


def figures(folder, params_path):
    folder = Path(folder)
    binary = compile_model(folder)
    sine = convert(binary, params_path, folder / "model_sine.txt", "+mode=sine", f"+samples={SINE_SAMPLES}",
                   f"+cycles={SINE_CYCLES}", f"+amplitude={AMPLITUDE}")
    nyquist = convert(binary, params_path, folder / "model_nyquist.txt", "+mode=sine", f"+samples={SINE_SAMPLES}",
                      f"+cycles={NYQUIST_CYCLES}", f"+amplitude={AMPLITUDE}")
    ramp = convert(binary, params_path, folder / "model_ramp.txt", "+mode=ramp", f"+samples={RAMP_SAMPLES}")
    return {
        "sndr_db": measure.sndr_db(sine, SINE_CYCLES),
        "sndr_nyquist_db": measure.sndr_db(nyquist, NYQUIST_CYCLES),
        "dnl_lsb": measure.dnl_lsb(ramp),
        "missing_codes": float(len(measure.missing_codes(ramp))),
        "fs2_spur_below_fs_db": abs(measure.tone_dbfs(sine, SINE_SAMPLES // 2)),
        "image_spur_below_fs_db": abs(measure.tone_dbfs(sine, SINE_SAMPLES // 2 - SINE_CYCLES)),
    }


def emit(name, value):
    if not np.isfinite(value):
        raise ModelError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner header and the netlist")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    params, amp, sets, lag = characterise(folder, header, netlist, seed)
    results = figures(folder, folder / "model.params")

    for name, value in results.items():
        emit(name, value)
    emit("amp_gain_db", 20 * np.log10(amp["amp_gain"]))
    emit("amp_least_gain_db", 20 * np.log10(amp["least_gain"]))
    emit("gm_ms", amp["gm"] * 1e3)
    emit("amp_input_cap_ff", amp["cin"] * 1e15)
    for owner, name in ((0, "a"), (1, "b")):
        gain, dac, offset = sets[owner]
        emit(f"stage1_gain_error_{name}_pct", abs(gain / 2 - 1) * 100)
        emit(f"stage1_dac_error_{name}_pct", abs(dac / 0.5 - 1) * 100)
        emit(f"stage1_offset_{name}_mv", abs(offset) * 1e3)
    emit("set_difference_mv", abs(sets[0][2] - sets[1][2]) * 1e3)
    emit("stage1_change_low_mv", abs(params["stage1_change_low"]) * 1e3)
    emit("stage1_change_high_mv", abs(params["stage1_change_high"]) * 1e3)
    emit("sample_skew_ps", abs(params["sample_skew_ns"]) * 1e3)
    emit("track_lag_ns", params["track_lag_ns"])
    emit("track_weak_ns", params["track_weak_ns"])
    emit("track_width_v", params["track_width"])
    emit("track_mid_lag_ns", params["track_lag_ns"] + params["track_weak_ns"])
    emit("track_fit_uv", lag["residue"] * 1e6)
    emit("threshold_scale", params["threshold_scale"])
    emit("stage1_noise_uv", params["stage1_noise"] * 1e6)
    emit("main_tau_ns", params["stage1_tau_ns"])
    emit("pred_tau_ns", params["stage1_pred_tau_ns"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
