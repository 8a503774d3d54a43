import argparse
import math
import os
import re
import sys
import traceback
from pathlib import Path

import numpy as np

from kanfilt import kit, measure, model, model_decks

TONE_HZ = 200e3
SPECIFIED_VPP = 0.2
AMPLITUDES_VPP = [0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6]
HD3_LIMIT_DBC = -35.0
NOISE_BAND = (1e3, 2e6)
SETTLE_S = 10e-6
PERIODS = 16

MISMATCH_COPIES = 16
MISMATCH_SEED = 7
SAMPLES = 400
SAMPLE_SEED = 11
GAIN_AT_HZ = 10e3


def bench_run(folder):
    """Model parameters, code and trim from a run of the model bench."""
    folder = Path(folder)
    log = folder / "command.log"
    card = folder / "model_parameters.inc"
    text = log.read_text()
    found = {name: re.search(rf"^{name} = (\S+)$", text, re.M) for name in ("model_code", "model_trim")}
    if not all(found.values()) or not card.exists():
        raise model.ModelError(f"{folder} holds no finished model bench run")
    parameters = dict(re.findall(r"^\+ (\w+)=(\S+)$", card.read_text(), re.M))
    return {name: float(value) for name, value in parameters.items()}, int(found["model_code"][1]), \
        int(found["model_trim"][1])


def card_path(folder, parameters, name="parameters.inc"):
    path = Path(folder) / name
    path.write_text(model.model_card(parameters))
    return path.resolve()


# noise of one cell

def noise_deck(parameters):
    # gb3 as the core uses it, its outputs shorted through 1 uF, at the model's rail
    cell = next(cell for cell in model_decks.cell_settings() if cell["name"] == "gb3")
    rail = parameters["rail_reference"]
    return "\n".join([
        "kanfilt model, output current noise of the cell gb3",
        kit.header("tt"),
        f".include {model.ROOT}/cir/kf_gm.spice",
        f"vrail rail 0 {rail:.6f}",
        f"xcell rail 0 ip in op on kf_gm signal={cell['signal']} common={cell['common']} cross={cell['cross']:g}",
        "ecommon common 0 poly(2) op 0 on 0 0 0.5 0.5",
        "vip ip common dc 0 ac 0.5",
        "vin in common dc 0 ac -0.5",
        f"cshort op on {model_decks.SHORT_FARAD:g}",
        ".control",
        "noise v(op,on) vip dec 10 1k 10meg",
        "setplot previous",
        "wrdata cell_noise.txt onoise_spectrum",
        "echo done > noise_done.txt",
        ".endc", ".end"]) + "\n", cell["signal"]


def noise_densities(folder, parameters):
    """White and flicker density of one finger's differential output current."""
    deck, fingers = noise_deck(parameters)
    model.run(deck, folder, "noise")
    frequency, voltage = measure.read_wrdata(Path(folder) / "cell_noise.txt", 1)
    return noise_fit(frequency, (voltage * 2 * math.pi * frequency * model_decks.SHORT_FARAD) ** 2 / fingers)


def noise_fit(frequency, density):
    """White density and flicker density at 1 Hz of white + flicker / f, each point weighed by its own size."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if np.any(density <= 0) or density.shape != frequency.shape:
        raise model.ModelError("a noise density must be positive at every frequency")
    basis = np.stack([np.ones_like(frequency), 1 / frequency], axis=1) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(density), rcond=None)
    if not (white > 0 and flicker >= 0):
        raise model.ModelError(f"noise fit gave white {white:g} and flicker {flicker:g}")
    return float(white), float(flicker)


def tone_deck(osdi, card, code, trim, amplitude):
    stop = SETTLE_S + PERIODS / TONE_HZ
    lines = [f"kanfilt model, {amplitude * 1e3:g} mVpp at 200 kHz",
             f".include {card}",
             "vcommon common 0 0.6",
             f"vinp sourcep common dc 0 sin(0 {amplitude / 4:g} {TONE_HZ:g})",
             f"vinn sourcen common dc 0 sin(0 {-amplitude / 4:g} {TONE_HZ:g})",
             "rinp sourcep inp 1k", "rinn sourcen inn 1k",
             f"nfilter inp inn outp outn kanfilt_model code={code} trim={trim}",
             "cloadp outp 0 0.2p", "cloadn outn 0 0.2p",
             ".control", f"pre_osdi {osdi}",
             f"tran 5n {stop:g} 0 5n",
             "let output = v(outp) - v(outn)",
             "wrdata tone.txt output",
             "echo done > tone_done.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_model_deck(osdi, card, code, trim):
    lines = ["kanfilt model, output noise", f".include {card}",
             "vcommon common 0 0.6",
             "vinp sourcep common dc 0 ac 0.5", "vinn sourcen common dc 0 ac -0.5",
             "rinp sourcep inp 1k", "rinn sourcen inn 1k",
             f"nfilter inp inn outp outn kanfilt_model code={code} trim={trim}",
             "cloadp outp 0 0.2p", "cloadn outn 0 0.2p",
             ".control", f"pre_osdi {osdi}",
             "noise v(outp,outn) vinp dec 20 1k 10meg",
             "setplot previous",
             "wrdata model_noise.txt onoise_spectrum",
             "echo done > model_noise_done.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_tone_deck(run_folder, parameters, trim):
    # the extracted core alone at the model's rail and trim, driven and loaded as the filter bench does
    run_folder = Path(run_folder).resolve()
    stop = SETTLE_S + PERIODS / TONE_HZ
    lines = ["kanfilt model, the extracted core at 200 mVpp for comparison",
             f".include {run_folder / 'header.spice'}", f".include {run_folder / 'cells.spice'}",
             "vvdd vdd 0 {vdd}",
             f"vrail rail 0 {parameters['rail_reference']:.6f}",
             f"vtrim0 trim0 0 {{vdd*{trim & 1}}}",
             f"vtrim1 trim1 0 {{vdd*{trim >> 1}}}",
             "* input common mode at the trip point, as kf_vcm holds it",
             "xvcm rail 0 common kf_vcm",
             f"vinp sourcep common dc 0 sin(0 {SPECIFIED_VPP / 4:g} {TONE_HZ:g})",
             f"vinn sourcen common dc 0 sin(0 {-SPECIFIED_VPP / 4:g} {TONE_HZ:g})",
             "rinp sourcep inp 1k", "rinn sourcen inn 1k",
             "xcore vdd rail 0 trim0 trim1 inp inn outp outn kf_core",
             "cloadp outp 0 0.2p", "cloadn outn 0 0.2p",
             ".control", "save outp outn",
             f"tran 5n {stop:g} 0 5n",
             "let output = v(outp) - v(outn)",
             "wrdata core_tone.txt output",
             "echo done > core_tone_done.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def largest_amplitude(amplitudes, hd3, limit=HD3_LIMIT_DBC):
    """Largest amplitude at which HD3 reaches the limit, on a log scale between the points around it."""
    amplitudes = np.asarray(amplitudes, float)
    hd3 = np.asarray(hd3, float)
    over = np.nonzero(hd3 > limit)[0]
    if over.size == 0:
        raise model.ModelError(f"HD3 stays below {limit} dBc up to {amplitudes[-1]:g} Vpp")
    first = over[0]
    if first == 0:
        raise model.ModelError(f"HD3 exceeds {limit} dBc at the smallest amplitude")
    low, high = first - 1, first
    share = (limit - hd3[low]) / (hd3[high] - hd3[low])
    return float(math.exp(math.log(amplitudes[low]) + share * math.log(amplitudes[high] / amplitudes[low])))


def dynamic_range(run_folder, folder):
    folder = Path(folder)
    parameters, code, trim = bench_run(run_folder)
    white, flicker = noise_densities(folder / "noise", parameters)
    parameters.update({"noise_white": white, "noise_flicker": flicker})
    card = card_path(folder, parameters)
    osdi = model.compile_model(folder)
    lines = [f"model parameters from {run_folder}, code {code}, trim {trim}",
             f"noise of one finger from a .noise run of the cell gb3 at {parameters['rail_reference']:.4f} V "
             f"(schematic, tt): white {white:.3e} A2/Hz, flicker {flicker:.3e} A2 at 1 Hz"]

    model.run(noise_model_deck(osdi, card, code, trim), folder / "model_noise", "model_noise")
    frequency, density = measure.read_wrdata(folder / "model_noise" / "model_noise.txt", 1)
    noise = measure.integrated_noise(frequency, density, *NOISE_BAND)
    lines.append(f"integrated output noise 1 kHz to 2 MHz {noise * 1e6:.1f} uVrms "
                 "(small-signal .noise of the model, the same at every amplitude)")

    lines.append("input_mvpp output_mvrms hd3_dbc")
    results = []
    for amplitude in AMPLITUDES_VPP:
        run_folder_tone = folder / f"tone_{amplitude * 1e3:.0f}"
        model.run(tone_deck(osdi, card, code, trim, amplitude), run_folder_tone, "tone")
        time, output = measure.read_wrdata(run_folder_tone / "tone.txt", 1)
        hd3 = measure.harmonic_distortion(time, output, TONE_HZ, SETTLE_S)
        settled = time >= SETTLE_S
        rms = float(np.sqrt(np.mean(output[settled] ** 2)))
        results.append((amplitude, rms, hd3))
        lines.append(f"{amplitude * 1e3:.0f} {rms * 1e3:.2f} {hd3:.1f}")

    amplitudes = [row[0] for row in results]
    largest = largest_amplitude(amplitudes, [row[2] for row in results])
    output_rms = float(np.interp(largest, amplitudes, [row[1] for row in results]))
    specified = next(row for row in results if math.isclose(row[0], SPECIFIED_VPP))
    model.run(core_tone_deck(run_folder, parameters, trim), folder / "core_tone", "core_tone")
    time, output = measure.read_wrdata(folder / "core_tone" / "core_tone.txt", 1)
    core = measure.harmonic_distortion(time, output, TONE_HZ, SETTLE_S)
    lines.append(f"hd3 at the specified 200 mVpp {specified[2]:.1f} dBc, and {core:.1f} dBc from the extracted core "
                 f"alone on an ideal rail at {parameters['rail_reference']:.4f} V")
    lines.append(f"largest input with HD3 at -35 dBc {largest * 1e3:.0f} mVpp, output {output_rms * 1e3:.1f} mVrms")
    lines.append(f"dynamic range at -35 dBc {20 * math.log10(output_rms / noise):.1f} dB")
    return lines


# coefficient Monte Carlo

def mismatch_deck(seed):
    lines = ["kanfilt model, gm of each cell with the kit's mismatch",
             kit.header("tt", mismatch=True, seed=seed),
             f".include {model.ROOT}/cir/kf_gm.spice",
             "vrail rail 0 RAIL"]
    vectors = []
    for cell in model_decks.cell_settings():
        for copy in range(MISMATCH_COPIES):
            name = f"{cell['name']}_{copy}"
            lines += [f"x{name} rail 0 {name}ip {name}in {name}op {name}on kf_gm signal={cell['signal']} "
                      f"common={cell['common']} cross={cell['cross']:g}",
                      f"e{name}cm {name}cm 0 poly(2) {name}op 0 {name}on 0 0 0.5 0.5",
                      f"v{name}ip {name}ip {name}cm dc 0 ac 0.5",
                      f"v{name}in {name}in {name}cm dc 0 ac -0.5",
                      f"v{name}sense {name}op {name}mid 0",
                      f"c{name}short {name}mid {name}on {model_decks.SHORT_FARAD:g}",
                      f"r{name}short {name}mid {name}on {model_decks.SHORT_OHM:g}"]
            vectors.append(f"i(v{name}sense)")
    lines += [".control", "ac lin 1 1meg 1meg", "wrdata mismatch_ac.txt " + " ".join(vectors),
              "echo done > mismatch_done.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_sigma(folder, rail):
    deck = mismatch_deck(MISMATCH_SEED).replace("vrail rail 0 RAIL", f"vrail rail 0 {rail:.6f}")
    model.run(deck, folder, "mismatch")
    cells = model_decks.cell_settings()
    data = measure.read_wrdata(Path(folder) / "mismatch_ac.txt", len(cells) * MISMATCH_COPIES)
    measured, spread = {}, []
    for number, cell in enumerate(cells):
        copies = data[1 + number * MISMATCH_COPIES:1 + (number + 1) * MISMATCH_COPIES]
        gm = np.array([vector[0].real for vector in copies])
        if np.any(gm <= 0):
            raise model.ModelError(f"a copy of {cell['name']} has no positive gm")
        measured[cell["name"]] = float(np.std(gm, ddof=1) / np.mean(gm))
        # each cell's spread scaled to one finger, pooled over every copy
        spread += list((gm / np.mean(gm) - 1) * math.sqrt(cell["signal"]))
    finger = float(np.sqrt(np.sum(np.square(spread)) / (len(spread) - len(cells))))
    return measured, finger, {cell["name"]: finger / math.sqrt(cell["signal"]) for cell in cells}


def mim_sigma():
    """Relative sigma of one unit cell from the kit's MIM mismatch, sw_mm_cmim / sqrt(area)."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    found = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", path.read_text())
    if not found:
        raise model.ModelError(f"{path} holds no sw_mm_cmim")
    side = model_decks.core.UNIT_MIM_UM + model_decks.core.MIM_EDGE_UM
    return float(found[1]) / side


def sample_parameters(nominal, cell_sigmas, capacitor_sigmas, generator):
    sample = dict(nominal)
    for name in ("12", "21", "23", "32", "33", "b3"):
        cell = "gb3" if name == "b3" else f"g{name}"
        sample[f"fingers{name}"] = nominal[f"fingers{name}"] * (1 + cell_sigmas[cell] * generator.standard_normal())
    for state in (1, 2, 3):
        for part in ("capacitance", "group"):
            key = f"{part}{state}"
            sample[key] = nominal[key] * (1 + capacitor_sigmas[key] * generator.standard_normal())
    return sample


def monte_carlo_deck(osdi, cards, code, trim):
    lines = ["kanfilt model, coefficient Monte Carlo"]
    lines += [f".include {card}" for card in cards]
    lines.append("vcommon common 0 0.6")
    vectors = []
    for index in range(len(cards)):
        lines += [f"vinp{index} sourcep{index} common dc 0 ac 0.5",
                  f"vinn{index} sourcen{index} common dc 0 ac -0.5",
                  f"rinp{index} sourcep{index} inp{index} 1k", f"rinn{index} sourcen{index} inn{index} 1k",
                  f"nfilter{index} inp{index} inn{index} outp{index} outn{index} kanfilt_sample{index} "
                  f"code={code} trim={trim}",
                  f"cloadp{index} outp{index} 0 0.2p", f"cloadn{index} outn{index} 0 0.2p"]
        vectors.append(f"v(outp{index},outn{index})")
    lines += [".control", f"pre_osdi {osdi}", "ac dec 40 10k 10meg",
              "wrdata monte_carlo_ac.txt " + " ".join(vectors),
              "echo done > monte_carlo_done.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def response_figures(frequency, response):
    cutoff = measure.cutoff(frequency, response)
    gain = 20 * math.log10(abs(np.interp(GAIN_AT_HZ, frequency, np.abs(response))))
    return cutoff, gain


def monte_carlo(run_folder, folder):
    folder = Path(folder)
    nominal, code, trim = bench_run(run_folder)
    measured, finger, cell_sigmas = cell_sigma(folder / "mismatch", nominal["rail_reference"])
    unit = mim_sigma()
    units = {}
    for capacitor in model_decks.core.capacitors():
        key = f"group{capacitor['state'] + 1}" if "group" in capacitor else f"capacitance{capacitor['state'] + 1}"
        units[key] = capacitor["units"]
    capacitor_sigmas = {key: unit / math.sqrt(count) for key, count in units.items()}

    generator = np.random.default_rng(SAMPLE_SEED)
    cards = [card_path(folder, nominal, "nominal.inc")]
    for index in range(SAMPLES):
        sample = sample_parameters(nominal, cell_sigmas, capacitor_sigmas, generator)
        cards.append(card_path(folder, sample, f"sample_{index}.inc"))

    # one coefficient or state capacitance 1 % up at a time
    sensitivities = [f"fingers{name}" for name in ("12", "21", "23", "32", "33", "b3")]
    sensitivities += [f"capacitance{state}" for state in (1, 2, 3)]
    for key in sensitivities:
        changed = dict(nominal)
        changed[key] = nominal[key] * 1.01
        if key.startswith("capacitance"):
            group = "group" + key[-1]
            changed[group] = nominal[group] * 1.01
        cards.append(card_path(folder, changed, f"sensitivity_{key}.inc"))
    for index, card in enumerate(cards):
        text = card.read_text().replace(".model kanfilt_model ", f".model kanfilt_sample{index} ", 1)
        card.write_text(text)
    osdi = model.compile_model(folder)
    model.run(monte_carlo_deck(osdi, cards, code, trim), folder, "monte_carlo")
    data = measure.read_wrdata(folder / "monte_carlo_ac.txt", len(cards))
    frequency = data[0]
    figures = [response_figures(frequency, response) for response in data[1:]]
    cutoff0, gain0 = figures[0]
    cutoff_error = np.array([100 * (cutoff / cutoff0 - 1) for cutoff, _ in figures[1:SAMPLES + 1]])
    gain_error = np.array([gain - gain0 for _, gain in figures[1:SAMPLES + 1]])

    lines = [f"model parameters from {run_folder}, code {code}, trim {trim}, {SAMPLES} samples, "
             f"numpy seed {SAMPLE_SEED}",
             f"gm sigma of each cell from {MISMATCH_COPIES} copies with the kit's mismatch "
             f"(ngspice seed {MISMATCH_SEED}, schematic, tt, at the model's rail), "
             f"{100 * finger:.2f} % a finger pooled over every copy:",
             "  cell fingers measured_pct used_pct"]
    lines += [f"  {cell['name']} {cell['signal']} {100 * measured[cell['name']]:.3f} {100 * cell_sigmas[cell['name']]:.3f}"
              for cell in model_decks.cell_settings()]
    lines.append(f"capacitance sigma from the kit's MIM mismatch sw_mm_cmim, {100 * unit:.3f} % a unit cell:")
    lines += [f"  {key} {100 * value:.4f} % over {units[key]} units" for key, value in capacitor_sigmas.items()]
    lines.append(f"nominal cutoff {cutoff0 / 1e6:.4f} MHz, passband gain at 10 kHz {gain0:.3f} dB")
    lines.append(f"cutoff error: sigma {np.std(cutoff_error, ddof=1):.3f} %, "
                 f"from {cutoff_error.min():.3f} to {cutoff_error.max():.3f} %")
    lines.append(f"passband gain error: sigma {np.std(gain_error, ddof=1):.4f} dB, "
                 f"from {gain_error.min():.4f} to {gain_error.max():.4f} dB")
    lines.append("cutoff error percentiles 1, 5, 50, 95, 99: "
                 + ", ".join(f"{value:.2f} %" for value in np.percentile(cutoff_error, [1, 5, 50, 95, 99])))
    lines.append("sensitivity to 1 % more of one term (a state's capacitance with its trim groups):")
    lines.append("  term cutoff_pct gain_db")
    for key, (cutoff, gain) in zip(sensitivities, figures[SAMPLES + 1:]):
        lines.append(f"  {key} {100 * (cutoff / cutoff0 - 1):+.3f} {gain - gain0:+.4f}")
    return lines


def record(target, path, work):
    lines = [f"generated by make {target}"]
    try:
        lines += work()
        status = 0
    except Exception as error:
        lines.append(f"failed: {error}")
        traceback.print_exc()
        status = 1
    Path(path).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return status


def main(arguments=None):
    parser = argparse.ArgumentParser(description="dynamic range and coefficient Monte Carlo on the model")
    parser.add_argument("study", choices=["dynamic-range", "monte-carlo"])
    parser.add_argument("--run", required=True, help="folder of a model bench run at tt")
    parser.add_argument("--work", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(arguments)
    if arguments.study == "dynamic-range":
        return record("dynamic-range", arguments.out, lambda: dynamic_range(arguments.run, arguments.work))
    return record("monte-carlo", arguments.out, lambda: monte_carlo(arguments.run, arguments.work))


if __name__ == "__main__":
    sys.exit(main())
