#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py - Python model of crux_tune against its transistors
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from crux_measure import MeasurementError, codes, noise, sparameters  # noqa: E402
from crux_measure.calibration import ac_figures  # noqa: E402
from crux_model import ModelError, netlist, ngspice  # noqa: E402
from crux_model.detector import DetectorTable, table_amplitudes  # noqa: E402
from crux_model.lna import RF_PORTS, amplifier, drain_admittance, drain_amplitude, gain_and_noise, parallel_tank, tank_step  # noqa: E402
from crux_model.calibration import model_code  # noqa: E402
from crux_model.search import CODES, code_error  # noqa: E402

STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BAND = np.linspace(3.3e9, 3.8e9, 11)
CENTRE = 5
TONE_DBM = -30.0
TONES_DBM = (-36.0, -33.0, -30.0, -27.0, -24.0)
TABLE_COUNT = 6
COMPARATOR_INPUTS = ("inp", "inn")
# The detector deck keeps what the detector's input, output and reset reach,
# with the nets that its bias generator and enable inverter drive pinned.
DETECTOR_LIVE = ("in", "out", "det_rst")
DETECTOR_PINNED = ("vp", "vref", "en_b")


def tone_name(dbm):
    """Prefix of a tone's figures, m33 for -33 dBm."""
    return f"{'m' if dbm < 0 else 'p'}{abs(dbm):.0f}"


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

class Decks:
    """Decks built from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and a body in benches/, one ngspice run each."""

    def __init__(self, folder):
        self.folder = folder
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.seconds = {}

    def run(self, name, lines=(), includes=()):
        body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
        text = [f"* {name}", f'.include "{self.header}"', f'.include "{self.netlist}"', f'.include "{STDCELLS}"']
        text += [f'.include "{path}"' for path in includes]
        text += list(lines)
        (self.folder / f"{name}.sp").write_text("\n".join(text) + "\n" + body + "\n.end\n")
        before = _children_cpu()
        with open(self.folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        self.seconds[name] = _children_cpu() - before
        log = (self.folder / f"{name}.log").read_text(errors="replace")
        if done.returncode:
            fail(f"ngspice exited with {done.returncode} in {name}; see {self.folder / name}.log")
        if found := ngspice.failures(log):
            fail(f"ngspice failed in {name}: {found}; see {self.folder / name}.log")
        return log


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def local_top(folder):
    """Copy of crux_tune that takes its leaves from $SIGNOFF_NETLIST alone."""
    leaves = re.compile(r"(?im)^\.include\s+\S*build/netlist/\S+\n")
    text = leaves.sub("", (ROOT / "netlist/crux_tune.spice").read_text())
    text = text.replace(".include coil.spice", f'.include "{ROOT / "netlist/coil.spice"}"')
    (folder / "crux_tune.spice").write_text(text)
    return folder / "crux_tune.spice"


def band_matrix(path, name, size):
    """A matrix of size ports over the band from a wrdata file of the core or loads deck."""
    wanted = [f"{name}_{row}_{column}" for row in range(1, size + 1) for column in range(1, size + 1)]
    vectors = ngspice.read_wrdata(path, required=["frequency", *wanted])
    if vectors["frequency"].shape != BAND.shape or np.max(np.abs(vectors["frequency"] - BAND)) > 1:
        raise ModelError(f"{path}: the frequencies are not the band's {len(BAND)} points")
    return np.stack([vectors[key] for key in wanted], axis=1).reshape(len(BAND), size, size)


def coils(top, board, coil_text):
    """Ls and Ld of crux_tune and Lg of the board, from l and q through the coil model."""
    series = netlist.coil_model(coil_text)
    found = netlist.coil_instances(top, "crux_tune")
    ports = netlist.subckt(board, "input_coil")[0][2:4]
    for name, coil in netlist.coil_instances(board, "input_coil").items():
        coil["nodes"] = [{ports[0].lower(): "feed", ports[1].lower(): "rfin"}[node] for node in coil["nodes"]]
        found[name] = coil
    for coil in found.values():
        coil["inductance"], coil["resistance"] = series(coil["l"], coil["q"])
    return found


# ------------------------------------------------------------------------------
# Transistor reference
# ------------------------------------------------------------------------------

def reference(decks, folder, top_path):
    decks.run("model_reference", includes=[top_path, ROOT / "netlist/board.spice"])
    networks, figures = [], []
    for code in range(CODES):
        wave = ngspice.read_wrdata(folder / f"model_reference_{code}.txt", required=("frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"))
        networks.append(sparameters.two_port(wave["frequency"], wave["s_1_1"], wave["s_2_1"], wave["s_1_2"], wave["s_2_2"]))
        spot = ngspice.read_wrdata(folder / f"model_reference_noise_{code}.txt", required=("frequency", "inoise_spectrum"))
        if spot["frequency"].shape != (1,) or abs(spot["frequency"][0] - BAND[CENTRE]) > 1:
            raise ModelError(f"model_reference_noise_{code}.txt does not hold the one point at 3.55 GHz")
        figures.append(noise.noise_figure_db(spot["inoise_spectrum"][0]))
    return networks, np.array(figures)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    decks = Decks(folder)
    top_path = local_top(folder)
    top = (ROOT / "netlist/crux_tune.spice").read_text()
    board = (ROOT / "netlist/board.spice").read_text()
    coil = coils(top, board, (ROOT / "netlist/coil.spice").read_text())

    # Core at its ports
    source_coil = next(item for item in coil.values() if "src" in item["nodes"])
    drain_coil = next(item for item in coil.values() if "drain" in item["nodes"])
    log = decks.run("model_core", [f".param src_ohm = {source_coil['resistance']:.6g}",
                                   f".param drain_ohm = {drain_coil['resistance']:.6g}",
                                   netlist.instance_of(top, "rf_core")])
    src_dc, drain_dc = ngspice.rows(log, "core_bias", 2)[0]
    core = [(band_matrix(folder / f"model_core_{code}.txt", "y", 4), band_matrix(folder / f"model_core_{code}.txt", "cy", 4))
            for code in range(CODES)]

    # Loads on the RF nets, detector off and on
    blocks = netlist.rf_loads(top) + [netlist.instance_of(top, "peak_detector"), netlist.instance_of(top, "hold_pair")]
    decks.run("model_loads", [f".param src_dc = {src_dc:.6g}", f".param drain_dc = {drain_dc:.6g}", *blocks])
    loads = [(band_matrix(folder / f"model_loads_{state}.txt", "y", 4), band_matrix(folder / f"model_loads_{state}.txt", "cy", 4))
             for state in (0, 1)]

    # Gain, match and noise after calibration, and the drain at each tone,
    # detector off and with its small-signal admittance at bias
    model_networks, model_nf, searching = [], [], []
    drain_off = {tone: [] for tone in TONES_DBM}
    drain_on = {tone: [] for tone in TONES_DBM}
    for code in range(CODES):
        after = amplifier(BAND, core[code], loads[0], coil, kelvin)
        network, figure = gain_and_noise(after)
        model_networks.append(network)
        model_nf.append(figure[CENTRE])
        searching.append(amplifier(BAND, core[code], loads[1], coil, kelvin))
        for circuit, drains in ((after, drain_off), (searching[-1], drain_on)):
            for tone in TONES_DBM:
                drains[tone].append(drain_amplitude(circuit, tone)[CENTRE])
    lsb = tank_step(BAND, [drain_admittance(circuit) for circuit in searching])
    drain_off = {tone: np.array(values) for tone, values in drain_off.items()}
    drain_on = {tone: np.array(values) for tone, values in drain_on.items()}
    drain = drain_on[TONE_DBM]

    # Transistors
    networks, transistor_nf = reference(decks, folder, top_path)
    transistor_s21 = [sparameters.db_at(item, BAND[CENTRE], 2, 1) for item in networks]
    model_s21 = [sparameters.db_at(item, BAND[CENTRE], 2, 1) for item in model_networks]
    best = codes.best_code(transistor_s21)
    transistor_s11 = sparameters.worst_db(networks[best], BAND[0], BAND[-1], 1, 1)
    model_s11 = sparameters.worst_db(model_networks[best], BAND[0], BAND[-1], 1, 1)

    # Detector table and hold error
    # The drain is fed through a parallel tank with the model's drain
    # admittance at 3.55 GHz for the strongest code, detector off (its
    # off-state input is then counted twice, about 13 fF at tt beside the
    # tank's 0.66 pF), and the tone is a current across it. The table is
    # keyed on the amplitude that the model gives for that current with the
    # detector's small-signal load, the same amplitude as the model's drain
    # per code, so the detector's heavier load at its crests is inside the
    # table. The amplitude measured in the run is printed as table_drop, how
    # far below the key it falls. The table spans every code at every tone
    # and runs from the lowest amplitude up, because a code held after a
    # tone twice as strong came out 0.7 mV high at tt. The best capacitor
    # takes the amplitude nearest the strongest code at -30 dBm in the
    # segment after the present one, as the next code would after a win.
    strongest = int(np.argmax(drain))
    source = drain_admittance(amplifier(BAND, core[strongest], loads[0], coil, kelvin))[CENTRE]
    loaded = drain_admittance(amplifier(BAND, core[strongest], loads[1], coil, kelvin))[CENTRE]
    tank_r, tank_l, tank_c = parallel_tank(source, BAND[CENTRE], drain_coil["inductance"])
    tank = [f".param drain_dc = {drain_dc:.6g}", f".param tank_r = {tank_r:.6g}",
            f".param tank_l = {tank_l:.6g}", f".param tank_c = {tank_c:.6g}"]
    spanned = np.concatenate([drain_on[tone] for tone in TONES_DBM])
    currents = np.array([float(f"{value:.6g}") for value in table_amplitudes(spanned, TABLE_COUNT) * abs(loaded)])
    amplitudes = currents / abs(loaded)
    last = int(np.argmin(np.abs(amplitudes - drain.max())))
    order = list(range(len(amplitudes)))
    order.insert(last + 1, last)
    on_present = [0 if step == last + 1 else 1 for step in range(len(order))]
    cells_text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    placed = [netlist.instance_of(top, "peak_detector"), netlist.instance_of(top, "hold_pair")]
    comparator = netlist.instance_of(top, "strongarm")
    _, inner = netlist.input_load(cells_text, "strongarm", COMPARATOR_INPUTS)
    label = netlist.instance(comparator)[0]
    # Both decks place the hold pair, then the detector with the elements
    # that its input, output and reset reach ahead of its bias generator,
    # then the comparator, so that those elements draw the same mismatch in
    # the detector deck, where the bias generator is left out.
    detector_label, detector_nodes, _, detector_parameters = netlist.instance(placed[0])
    if detector_parameters:
        raise ModelError(f"'{placed[0]}' sets parameters that the detector's copies would not carry")
    whole = netlist.reached_first(cells_text, "peak_detector", DETECTOR_LIVE, DETECTOR_PINNED, "peak_detector_whole")
    whole.append(" ".join([detector_label, *detector_nodes, "peak_detector_whole"]))
    idle_names = [f"idle_{net}" for net in inner]
    bias_names = [f"bias_{net}" for net in DETECTOR_PINNED]
    log = decks.run("model_pedestal", tank + placed[1:] + whole + [comparator] +
                    [f".meas tran {name} find v({label}.{net}) at={{start+5.9*cycle}}" for name, net in zip(idle_names, inner)] +
                    [f".meas tran {name} find v({detector_label}.{net}) at={{start+5.9*cycle}}"
                     for name, net in zip(bias_names, DETECTOR_PINNED)])
    quiet = ngspice.measures(log, ["pedestal", *idle_names, *bias_names])
    pedestal = quiet["pedestal"]
    idle = {net: quiet[name] for name, net in zip(idle_names, inner)}
    input_load = netlist.placed_load(cells_text, "strongarm", COMPARATOR_INPUTS, comparator, idle)
    bias = {net: quiet[name] for name, net in zip(bias_names, DETECTOR_PINNED)}
    pinned = netlist.pinned_cell(cells_text, "peak_detector", DETECTOR_LIVE, bias, "peak_detector_pinned")
    pinned.append(" ".join([detector_label, *detector_nodes, "peak_detector_pinned"]))
    segments = [f".param current{step + 1} = {currents[index]:.6g}" for step, index in enumerate(order)]
    segments += [f".param on_present{step + 1} = {flag}" for step, flag in enumerate(on_present)]
    log = decks.run("model_detector", tank + segments + placed[1:] + pinned + input_load)
    names = [f"{kind}{step}" for kind in ("present", "best", "phase", "quadrature") for step in range(1, len(order) + 1)]
    held = ngspice.measures(log, names)
    window = 40e-9  # the four cycles of each integral in model_detector.sp
    step = last + 1
    measured = 2 / window * np.hypot(held[f"phase{step}"], held[f"quadrature{step}"])
    table = DetectorTable(amplitudes, [held[f"present{order.index(index) + 1}"] for index in range(len(amplitudes))], pedestal)
    best_error = held[f"best{step + 1}"] - held[f"present{step}"]
    levels = table(drain)

    # Comparator
    log = decks.run("model_comparator", [f".param common = {levels.max():.6g}", netlist.instance_of(top, "strongarm")])
    polarity, trip = ngspice.rows(log, "comparator_row", 2)[0]

    # Search at each tone
    # The comparator's trip point is taken once, at the highest level of
    # -30 dBm, so its drift with the common mode toward the strong end is
    # not in the other tones' codes.
    tones = {}
    for tone in TONES_DBM:
        held_tone = table(drain_on[tone])
        code = model_code(held_tone, trip, best_error, polarity)
        sweep = ac_figures(transistor_s21, drain_off[tone], drain_on[tone], held_tone * 1e3)
        tones[tone] = {"held": held_tone, "code": code, "error": code_error(code, best), "sweep": sweep}
    found = tones[TONE_DBM]["code"]

    figures = {
        "s21_error_db": abs(model_s21[best] - transistor_s21[best]),
        "cal_error_lsb": code_error(found, best),
        "nf_error_db": abs(model_nf[best] - transistor_nf[best]),
        "s11_error_db": abs(model_s11 - transistor_s11),
        "model_s21_db": model_s21[best],
        "transistor_s21_db": transistor_s21[best],
        "model_nf_db": model_nf[best],
        "transistor_nf_db": transistor_nf[best],
        "model_s11_band_db": model_s11,
        "transistor_s11_band_db": transistor_s11,
        "ac_best_code": best,
        "model_best_code": codes.best_code(model_s21),
        "model_code": found,
        "comparator_offset_mv": trip * 1e3,
        "comparator_polarity": polarity,
        "best_error_mv": best_error * 1e3,
        "pedestal_mv": table.pedestal * 1e3,
        **{f"pinned_{net}_mv": value * 1e3 for net, value in bias.items()},
        "detector_power": float(table.exponent(drain.max())),
        "deciding_difference_mv": tones[TONE_DBM]["sweep"]["deciding_difference_mv"],
        "handover_shift_lsb": tones[TONE_DBM]["sweep"]["handover_shift_lsb"],
        "tank_lsb_pct": lsb * 100,
        "table_drop": float(1 - measured / amplitudes[last]),
        "tank_ohm": tank_r,
        "tank_pf": tank_c * 1e12,
        "table_low_mv": table.amplitude[0] * 1e3,
        "table_high_mv": table.amplitude[-1] * 1e3,
    }
    for code in range(CODES):
        figures[f"model_s21_code{code}_db"] = model_s21[code]
        figures[f"transistor_s21_code{code}_db"] = transistor_s21[code]
    for code in range(CODES):
        figures[f"drain_code{code}_mv"] = drain[code] * 1e3
        figures[f"held_code{code}_mv"] = levels[code] * 1e3
    for tone in TONES_DBM:
        if tone == TONE_DBM:
            continue
        name = tone_name(tone)
        figures[f"{name}_cal_error_lsb"] = tones[tone]["error"]
        figures[f"{name}_model_code"] = tones[tone]["code"]
        figures[f"{name}_deciding_difference_mv"] = tones[tone]["sweep"]["deciding_difference_mv"]
        for code in range(CODES):
            figures[f"{name}_held_code{code}_mv"] = tones[tone]["held"][code] * 1e3
    for name, seconds in decks.seconds.items():
        figures[f"{name.removeprefix('model_')}_cpu_s"] = seconds
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["model_cpu_s"] = own.ru_utime + own.ru_stime + _children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, MeasurementError) as error:
        fail(str(error))
