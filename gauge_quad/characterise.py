import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

from . import kit
from .devices import COLUMNS, ROOT, TABLE, TableError, corners

DEVICES = ("pmos", "nmos")
# The NMOS also holds the shortest length, at which a short device's high threshold is used to lift
# a node (MN of the comparison squarer). The PMOS noise has no white plateau there at 10 uA a square.
LENGTHS = {"pmos": (0.5, 1, 2, 5, 10), "nmos": (0.13, 0.5, 1, 2, 5, 10)}  # um
WIDTH = 10  # um, one finger
DENSITIES = (0.1e-9, 0.3e-9, 1e-9, 3e-9, 10e-9, 30e-9, 100e-9, 300e-9, 1e-6, 3e-6, 10e-6)  # A per square
THRESHOLD_DENSITY = 100e-9  # A per square, the constant-current threshold
DRAIN_VOLTAGE = 0.6  # V, magnitude
SATURATION = 0.95  # share of the current at DRAIN_VOLTAGE that defines vdsat
GATE_SWEEP = (-0.4, 1.6, 0.001)  # V
DRAIN_STEP = 0.001  # V
NOISE_SWEEP = "dec 5 0.1 10G"
FLICKER_FREQUENCY = 1e4  # Hz
PLATEAU = 5  # points of the noise sweep on which white and 1/f alone must fit
FLAT = 1e-3  # relative spread allowed on that plateau
SETTLED = 1e-3  # largest relative error of the drain current after the gate is refined
WORKERS = 4

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
HEADER = "# written by python -m gauge_quad.characterise from the kit's models; do not edit"
DECK = Path(__file__).resolve().parent / "characterise.spice"
WORK = ROOT / "build/characterise"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacterisationError(RuntimeError):
    """An ngspice run that failed or gave a result that cannot be used."""


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def deck(device, corner, length):
    """The ngspice deck of one device at one corner and length, with a control block over every density."""
    model = kit.device_model(device)
    instance = f"@n.xm.n{model}"
    steps = ["dc vg {} {} {}".format(*GATE_SWEEP), "let logcurrent = ln(abs(i(vd)))"]

    # Gate voltages from the sweep. ngspice substitutes a vector's value with six digits only.
    for index, density in enumerate(DENSITIES):
        target = density * WIDTH / length
        steps += [f"meas dc found{index} when logcurrent={math.log(target):.9f} rise=last",
                  f"set gate{index} = $&found{index}"]

    for index, density in enumerate(DENSITIES):
        target = density * WIDTH / length
        steps += [
            "",
            f"alter vg dc = $gate{index}",
            "op",
            # The sweep converges only to the simulator's tolerances, so one Newton step on the gate
            # brings the current onto the target.
            f"let refined = @vg[dc] + ln({target:.9e} / abs(i(vd))) * abs(i(vd)) / abs({instance}[gm])",
            "alter vg dc = $&refined",
            "op",
            f"let gate{index} = @vg[dc]",
            f"let current{index} = abs(i(vd))",
            f"let gm{index} = abs({instance}[gm])",
            f"let gds{index} = abs({instance}[gds])",
            f"print gate{index} current{index} gm{index} gds{index}",
            # PSP's own cgg leaves out the overlap capacitances, so the gate's whole dQg/dVg is taken from an AC run.
            "ac lin 1 1k 1k",
            f"let cgg{index} = abs(imag(i(vg))) / (2 * pi * 1k)",
            f"print cgg{index}",
            f"noise v(sense) vg {NOISE_SWEEP}",
            "setplot previous",  # the spectra sit in the plot before the integrated noise
            f"wrdata noise{index}.txt onoise_spectrum",
            f"dc vd 0 {DRAIN_VOLTAGE} {DRAIN_STEP}",
            f"wrdata output{index}.txt abs(i(vd))",
        ]

    corner_table = {entry["name"]: entry for entry in corners()}[corner]
    pmos = device == "pmos"
    return Template(DECK.read_text()).substitute(
        models=kit.root() / "libs.tech/ngspice/models", process=corner_table["process"], temp=corner_table["temp"],
        supply=corner_table["vdd"] if pmos else 0, gate="s g" if pmos else "g s", drain="s d" if pmos else "d s",
        drain_voltage=DRAIN_VOLTAGE, model=model, width=WIDTH, length=length, steps="\n".join(steps))


def run(text, folder):
    """Output of ngspice -b on the deck, run in folder with the kit's .spiceinit."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit.root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.spice").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.KIT)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacterisationError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "output.log").write_text(output)
    if result.returncode != 0:
        raise CharacterisationError(f"ngspice failed in {folder} (exit {result.returncode}):\n{output[-2000:]}")
    return output


def value(output, name, folder):
    found = re.findall(rf"^{name} = ({NUMBER})\s*$", output, re.M)
    if len(found) != 1:
        raise CharacterisationError(f"ngspice printed {len(found)} values of {name} in {folder}, expected one; "
                                    f"see {folder / 'output.log'}")
    return float(found[0])


def columns(file, count):
    """The rows of a wrdata file as floats, each checked for count columns."""
    if not file.exists():
        raise CharacterisationError(f"ngspice wrote no {file}")
    rows = [line.split() for line in file.read_text().splitlines()[1:] if line.strip()]
    if not rows or any(len(row) != count for row in rows):
        raise CharacterisationError(f"{file} does not hold {count} columns of numbers")
    return [[float(cell) for cell in row] for row in rows]


def white_noise(frequency, spectrum, where):
    """The white part of a drain noise spectrum made of white, 1/f and a rise past the device's own poles.

    The 1/f coefficient comes from the two lowest frequencies. Once it is taken off, the remainder is the white
    level on a plateau and grows above it, because the rise is never negative, so the white level is the
    remainder's minimum. The plateau must hold on at least PLATEAU points of the sweep."""
    flicker = (spectrum[0] - spectrum[1]) / (1 / frequency[0] - 1 / frequency[1])
    remainder = [density - flicker / hertz for hertz, density in zip(frequency, spectrum)]
    white = min(remainder)
    if white <= 0 or sum(value <= white * (1 + FLAT) for value in remainder) < PLATEAU:
        raise CharacterisationError(f"no white plateau in the drain noise of {where}")
    return white


def characterise(device, corner, length, work=WORK):
    """The table rows of one device at one corner and length, one for each density."""
    folder = Path(work) / f"{device}_{corner}_l{length:g}"
    where = f"{device} at {corner}, L = {length:g} um"
    output = run(deck(device, corner, length), folder)
    temp = {entry["name"]: entry for entry in corners()}[corner]["temp"]
    thermal = thermal_voltage(temp)

    found = []
    for index, density in enumerate(DENSITIES):
        target = density * WIDTH / length
        if f"found{index}" not in output or re.search(rf"meas dc found{index} .*failed", output):
            raise CharacterisationError(f"no gate voltage from {GATE_SWEEP[0]} V to {GATE_SWEEP[1]} V gives "
                                        f"{target:g} A in {where}; see {folder / 'output.log'}")
        current = value(output, f"current{index}", folder)
        if abs(current / target - 1) > SETTLED:
            raise CharacterisationError(f"{where} carries {current:g} A, not {target:g} A, at density {density:g}")

        sweep = columns(folder / f"output{index}.txt", 2)
        if abs(sweep[-1][0] - DRAIN_VOLTAGE) > 1e-9:
            raise CharacterisationError(f"the drain sweep of {where} ends at {sweep[-1][0]} V")
        edge = SATURATION * sweep[-1][1]
        above = next(step for step in range(len(sweep)) if sweep[step][1] >= edge)
        if above == 0:
            raise CharacterisationError(f"{where} carries {SATURATION:.0%} of its current at 0 V drain")
        (low_voltage, low_current), (high_voltage, high_current) = sweep[above - 1], sweep[above]
        vdsat = low_voltage + (edge - low_current) / (high_current - low_current) * (high_voltage - low_voltage)

        noise = columns(folder / f"noise{index}.txt", 2)
        frequency = [row[0] for row in noise]
        spectrum = [row[1] ** 2 for row in noise]
        white = white_noise(frequency, spectrum, f"{where} at density {density:g}")
        at = [step for step, hertz in enumerate(frequency) if abs(hertz / FLICKER_FREQUENCY - 1) < 1e-6]
        if len(at) != 1:
            raise CharacterisationError(f"the noise sweep of {where} has no point at {FLICKER_FREQUENCY:g} Hz")

        gm = value(output, f"gm{index}", folder)
        found.append({
            "device": device, "corner": corner, "temp": temp, "l_um": length, "w_um": WIDTH,
            "current_per_square": density, "vgs": value(output, f"gate{index}", folder), "gm_id": gm / current,
            "n": current / (gm * thermal), "cgg_per_area": value(output, f"cgg{index}", folder) / (WIDTH * length),
            "gds_id": value(output, f"gds{index}", folder) / current, "vdsat": vdsat, "noise_white": white,
            "noise_flicker_wl": (spectrum[at[0]] - white) * WIDTH * length / current ** 2})

    threshold = [row["vgs"] for row in found if row["current_per_square"] == THRESHOLD_DENSITY]
    for row in found:
        row["vth"] = threshold[0]
    return found


def text(rows):
    lines = [HEADER, ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(row[column] if isinstance(row[column], str) else f"{row[column]:.7g}"
                              for column in COLUMNS))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gauge_quad.characterise",
                                     description="Characterise sg13_lv_pmos and sg13_lv_nmos with the kit's models.")
    parser.add_argument("--out", type=Path, default=TABLE, help="table to write (default: %(default)s)")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the ngspice runs (default: %(default)s)")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    jobs = [(device, corner["name"], length) for device in DEVICES for corner in corners() for length in LENGTHS[device]]
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            groups = list(pool.map(lambda job: characterise(*job, arguments.work), jobs))
    except (CharacterisationError, TableError, kit.KitError) as error:
        sys.exit(f"characterise: {error}")
    rows = [row for group in groups for row in group]
    arguments.out.write_text(text(rows))
    print(f"wrote {len(rows)} rows to {arguments.out} from {len(jobs)} ngspice runs in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    main()
