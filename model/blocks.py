"""Block simulations of the model"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
CONDITIONS = ("tester", "corner")
CODES = range(8)
CASCODE_PORTS = ("bin", "base", "e", "tank")
BUFFER_PORTS = ("in", "out")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class BlockError(RuntimeError):
    pass


def spice_number(text):
    """Value of a SPICE number such as 2.1n, 60f or 1meg."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-zA-Z]*",
                         text.strip().lower())
    if not match:
        raise BlockError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIXES.get(match.group(2) or "", 1.0)


def spice_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_values(path):
    """Values of the two-terminal elements and the subcircuit parameters."""
    values = {}
    for line in spice_lines(path):
        words = line.split()
        name = words[0].lower()
        if name == ".subckt":
            for word in words:
                if "=" in word:
                    key, value = word.split("=", 1)
                    values[key.lower()] = spice_number(value)
        elif name[0] in "rlc" and len(words) >= 4:
            # An expression has no fixed value, so the model cannot read it.
            if not words[3].startswith("{"):
                values[name] = spice_number(words[3])
        elif name[0] == "x":
            for word in words:
                if "=" in word and "{" not in word:
                    key, value = word.split("=", 1)
                    values[f"{name}.{key.lower()}"] = spice_number(value)
    return values


def design_values(root=ROOT):
    """Passive values of the levels above the cells and of the bench fixture."""
    top = element_values(root / "design" / "lna.spice")
    core = element_values(root / "design" / "lna_core.spice")
    fixture = element_values(root / "benches" / "fixture.spice")
    try:
        return {
            "lb": top["lb"], "le": top["le"], "lt": top["lt"],
            "pad_c": top["xpad_p.c"],
            "emitter_wire_l": top["lwire_e_p"], "emitter_wire_r": top["rwire_e_p"],
            "emitter_bus_l": top["lbus_e_p"], "emitter_bus_r": top["rbus_e_p"],
            "tank_wire_l": top["lwire_t_p"], "tank_wire_r": top["rwire_t_p"],
            "tank_loop_l": top["lloop_t_p"], "tank_loop_r": top["rloop_t_p"],
            "wire_bin_c": core["cwire_bin_p"], "wire_e_c": core["cwire_e_p"],
            "wire_tank_c": core["cwire_tank_p"], "wire_out_c": core["cwire_out_p"],
            "bond_r": fixture["rbond_vcc"],
            "mixer_c": fixture["cmixer_p"], "mixer_couple_c": fixture["ccouple_p"],
            "mixer_r": fixture["rmixer_p"],
        }
    except KeyError as missing:
        raise BlockError(f"design value {missing} not found in the SPICE levels") from None


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames. A name that appears twice holds a complex vector."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"block result {path.name} is missing")
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if len(header) < 2:
        raise BlockError(f"block result {path.name} has no header")
    data = []
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        words = row.split()
        if len(words) != len(header):
            raise BlockError(f"block result {path.name} line {number} has {len(words)} columns, "
                             f"not {len(header)}")
        try:
            data.append([float(word) for word in words])
        except ValueError:
            raise BlockError(f"block result {path.name} line {number} is not numeric") from None
    if not data:
        raise BlockError(f"block result {path.name} has no rows")
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise BlockError(f"block result {path.name} holds a value that is not finite")
    columns = {"scale": data[:, 0]}
    position = 1
    while position < len(header):
        name = header[position]
        if position + 1 < len(header) and header[position + 1] == name:
            columns[name] = data[:, position] + 1j * data[:, position + 1]
            position += 2
        else:
            columns[name] = data[:, position]
            position += 1
    return columns


def wrapper(title, decks, params=None, csparams=None, includes=()):
    """Deck text around a body deck: the corner's header and cells, the
    model's own values, then the body."""
    lines = [f"ferro-tune model: {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in includes]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:.9g}")
    for name, value in (csparams or {}).items():
        lines.append(f".csparam {name}={value:.9g}")
    lines += [f".include {deck}" for deck in decks]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_deck(name, text, folder):
    """Run one deck in the run folder; any ngspice error fails the model."""
    deck = folder / f"model_{name}.sp"
    log = folder / f"model_{name}.log"
    deck.write_text(text)
    print(f"model: running the {name} deck", flush=True)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise BlockError(f"the {name} deck failed: {reason} (see {log.name})")


def corner_csparams():
    return {"corner_vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner_temp": float(os.environ["SIGNOFF_TEMP"]),
            "corner_vlogic": float(os.environ["SIGNOFF_VLOGIC"])}


def mim_density_ratio(header_path):
    """MIM capacitance density of the corner's cap library over the typical
    one, read from the kit's corner file that the corner's header names."""
    header = Path(header_path)
    if not header.is_file():
        raise BlockError(f"corner header {header} is missing")
    sections = re.findall(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header.read_text(),
                          re.IGNORECASE | re.MULTILINE)
    if len(sections) != 1:
        raise BlockError(f"corner header {header.name} names {len(sections)} cap libraries, not one")
    library, section = sections[0]
    densities = cap_densities(library)
    for name in (section, "cap_typ"):
        if name not in densities:
            raise BlockError(f"{Path(library).name} has no density in section {name}")
    return densities[section] / densities["cap_typ"]


def cap_densities(library):
    """cap_carea of each section of the kit's cap corner file."""
    path = Path(library)
    if not path.is_file():
        raise BlockError(f"cap corner library {path} is missing")
    densities = {}
    section = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            section = words[1].lower()
        elif words[:1] and words[0].lower() == ".endl":
            section = None
        else:
            match = re.match(r"\s*\.param\s+cap_carea\s*=\s*([0-9.eE+-]+)(?:\s*\*\s*([0-9.eE+-]+))?\s*$",
                             line, re.IGNORECASE)
            if match and section:
                value = float(match.group(1)) * float(match.group(2) or 1.0)
                densities[section] = value
    return densities


def coil_resistance(inductance, frequency=5.2e9, quality=15.0):
    """Series resistance of the lumped coil model, fixed at its Q at 5.2 GHz."""
    return 2 * np.pi * frequency * inductance / quality


def simulate(folder, design):
    """Run every block deck in the folder at the corner of the environment."""
    folder = Path(folder)
    csparams = corner_csparams()
    emitter_r = (coil_resistance(design["le"]) + design["emitter_wire_r"]
                 + design["emitter_bus_r"])
    tank_r = (coil_resistance(design["lt"]) + design["tank_wire_r"] + design["tank_loop_r"])
    bias_params = {"bond_r": design["bond_r"], "emitter_r": emitter_r, "tank_r": tank_r}
    run_deck("bias", wrapper("bias cell", [DECKS / "bias.sp"], bias_params, csparams), folder)

    # bias levels for the cascode and buffer decks
    levels = dict(csparams)
    for condition in CONDITIONS:
        for code in CODES:
            table = read_table(folder / f"bias_{condition}_{code}.txt")
            for name in ("vbias", "vcasc", "vtank", "vsink", "vbuffer", "vcc"):
                levels[f"bias_{condition}_{code}_{name}"] = float(table[f"{name}_v"][0])
    run_deck("cascode", wrapper("cascode cell", [DECKS / "cascode.sp"], None, levels), folder)
    run_deck("buffer", wrapper("buffer cell", [DECKS / "buffer.sp"], None, levels), folder)
    run_deck("tank", wrapper("tank cell", [DECKS / "tank.sp"], None, csparams), folder)
    run_deck("esd", wrapper("ESD cell", [DECKS / "esd.sp"], None, csparams), folder)
    return {condition: BlockData.read(folder, condition) for condition in CONDITIONS}


def port_admittance(tables, ports):
    """N-port admittance from one excitation a port: Y = I V^-1 over
    frequency, so a port's voltage need not be exactly its source's."""
    frequencies = tables[0]["scale"]
    volts = np.stack([np.stack([table[f"v_{port}"] for port in ports], axis=-1)
                      for table in tables], axis=-1)
    amperes = np.stack([np.stack([table[f"i_{port}"] for port in ports], axis=-1)
                        for table in tables], axis=-1)
    return frequencies, amperes @ np.linalg.inv(volts)


class BlockData:
    """What the block decks gave at one condition."""

    def __init__(self):
        self.frequencies = None
        self.cascode = {}
        self.buffer = {}
        self.tank = {}
        self.esd = None
        self.bias = {}
        self.driver = {}
        self.force = {}
        self.follower = {}

    @classmethod
    def read(cls, folder, condition):
        folder = Path(folder)
        data = cls()
        data.condition = condition
        for code in CODES:
            tables = [read_table(folder / f"cascode_{condition}_{code}_{port}.txt")
                      for port in CASCODE_PORTS]
            data.frequencies, data.cascode[code] = port_admittance(tables, CASCODE_PORTS)
            tables = [read_table(folder / f"buffer_{condition}_{code}_{port}.txt")
                      for port in BUFFER_PORTS]
            frequencies, data.buffer[code] = port_admittance(tables, BUFFER_PORTS)
            data._same_grid(frequencies, f"buffer at bias code {code}")

            table = read_table(folder / f"tank_{condition}_{code}.txt")
            data._same_grid(table["scale"], f"tank at tank code {code}")
            data.tank[code] = table["i_tank"] / table["v_tank"]

            data.bias[code] = {name: float(value[0])
                               for name, value in read_table(folder / f"bias_{condition}_{code}.txt").items()}
            data.driver[code] = {name: float(value[0])
                                 for name, value in read_table(folder / f"driver_{condition}_{code}.txt").items()}
            data.follower[code] = float(read_table(folder / f"follower_{condition}_{code}.txt")["follower_a"][0])
            force = read_table(folder / f"force_{condition}_{code}.txt")
            if len(force["scale"]) < 9:
                raise BlockError(f"forced sweep at bias code {code} has too few points")
            data.force[code] = (force["scale"], force["force_collector_a"])
        table = read_table(folder / f"esd_{condition}.txt")
        data._same_grid(table["scale"], "ESD cell")
        data.esd = table["i_pad"] / table["v_pad"]
        return data

    def _same_grid(self, frequencies, what):
        if len(frequencies) != len(self.frequencies) or not np.allclose(frequencies, self.frequencies):
            raise BlockError(f"{what} was simulated on another frequency grid")
