"""Small-signal model of the amplifier"""

import numpy as np

from .blocks import coil_resistance
from .network import BOLTZMANN, ELECTRON, T0, Network, kelvin, noise_figure_db, spline

SOURCE_OHMS = 50.0
CENTRE = 5.2e9
FREQUENCIES = np.linspace(4.5e9, 6.0e9, 301)
NODES = ("pad", "bin", "base", "e", "tank", "out")


def coil_impedance(inductance, omega):
    return 1j * omega * inductance + coil_resistance(inductance)


def coil_to_ground(net, node, inductance, wiring_l, wiring_r, kelvins, name):
    """Stamp a coil with its wiring from a node to AC ground, with the noise
    of their series resistance."""
    z = 1j * net.omega * wiring_l + wiring_r + coil_impedance(inductance, net.omega)
    net.admittance(node, None, 1 / z)
    net.series_thermal(node, None, wiring_r + coil_resistance(inductance), 1 / z, kelvins, name)


def pad_admittance(capacitance, omega, quality=15.0):
    """The lumped pad: its capacitance with the series resistance of a Q of
    15 at 5.2 GHz."""
    resistance = 1 / (2 * np.pi * CENTRE * capacitance * quality)
    return 1 / (resistance + 1 / (1j * omega * capacitance)), resistance


def reflection(port_volts):
    """Reflection at a port fed by a unit EMF through 50 ohm, from the port's
    voltage: the port voltage is (1 + gamma) / 2."""
    return 2 * np.asarray(port_volts) - 1


def power_series(volts, amperes, centre):
    """g1, g2 and g3 of a current against voltage about a centre voltage,
    from a fifth-order fit."""
    g = np.polyfit(np.asarray(volts) - centre, np.asarray(amperes), 5)[::-1]
    return g[1], g[2], g[3]


def intercept_emf(fundamental, drive, g3, im3_transfer):
    """Source EMF amplitude at the third-order intercept. fundamental is the
    output per unit EMF, drive the nonlinear element's control voltage per
    unit EMF, and im3_transfer the output per unit of the element's current.
    The third-order current at the fundamental is 3/4 g3 v^3."""
    return np.sqrt(abs(fundamental) / (0.75 * abs(g3) * abs(drive) ** 3 * abs(im3_transfer)))


def available_dbm(emf_per_side):
    """Available power of the differential source, 50 ohm a side, for a
    given EMF amplitude on each side."""
    watts = (2 * emf_per_side) ** 2 / (8 * 2 * SOURCE_OHMS)
    return 10 * np.log10(watts / 1e-3)


class Response:
    """Gain, reflection and noise of the half circuit over frequency."""

    def __init__(self, frequencies, gain, gamma, nf_db, network):
        self.frequencies = frequencies
        self.gain = gain
        self.gamma = gamma
        self.nf_db = nf_db
        self.network = network

    @property
    def gain_db(self):
        return 20 * np.log10(np.abs(self.gain))

    @property
    def s11_db(self):
        return 20 * np.log10(np.abs(self.gamma))

    def at(self, values, frequency=CENTRE):
        return np.interp(frequency, self.frequencies, values)

    def peak(self, low=4.7e9, high=5.7e9):
        """Frequency and gain of the peak on the tester's 5 MHz grid."""
        window = (self.frequencies >= low - 1) & (self.frequencies <= high + 1)
        gains = self.gain_db[window]
        best = int(np.argmax(gains))
        return self.frequencies[window][best], gains[best]


class Amplifier:
    """The model at one corner and one condition (tester or corner)."""

    def __init__(self, design, blocks, temperature_c):
        self.design = design
        self.blocks = blocks
        self.kelvins = kelvin(temperature_c)
        self.frequencies = FREQUENCIES
        self.omega = 2 * np.pi * FREQUENCIES
        grid = blocks.frequencies
        self.cascode = {code: spline(grid, y, FREQUENCIES) for code, y in blocks.cascode.items()}
        self.buffer = {code: spline(grid, y, FREQUENCIES) for code, y in blocks.buffer.items()}
        self.tank = {code: spline(grid, y, FREQUENCIES) for code, y in blocks.tank.items()}
        self.esd = spline(grid, blocks.esd, FREQUENCIES)

    def driver(self, bias_code):
        """Driver currents per side, the feed resistance and the base
        resistance seen at the driver base at 5.2 GHz, from the cascode
        cell's operating point and base port."""
        op = self.blocks.driver[bias_code]
        collector = op["collector_a"]
        # the drivers' and the cascodes' base currents at about equal beta
        base = (op["emitter_a"] - collector) / 2
        if base <= 0:
            raise ValueError(f"bias code {bias_code}: emitter current below collector current")
        feed_drop = self.blocks.bias[bias_code]["vbias_v"] - op["vbe_v"]
        if feed_drop <= 0:
            raise ValueError(f"bias code {bias_code}: no drop across the feed resistors")
        feed = feed_drop / base
        y = self.cascode[bias_code]
        centre = int(np.argmin(np.abs(FREQUENCIES - CENTRE)))
        inner = y[centre, 1, 1] + y[centre, 1, 0]
        omega = 2 * np.pi * FREQUENCIES[centre]
        g_pi = base * ELECTRON / (BOLTZMANN * self.kelvins)
        c_pi = inner.imag / omega
        r_b = (1 / inner).real - g_pi / (omega * c_pi) ** 2
        if r_b < 0:
            raise ValueError(f"bias code {bias_code}: base resistance from the block is negative")
        return collector, base, feed, r_b

    def network(self, tank_code, bias_code, coil_scale=1.0, cap_scale=1.0):
        """Nodal network of the half circuit for a unit source EMF."""
        d = self.design
        omega = self.omega
        net = Network(self.frequencies, NODES)
        kelvins = self.kelvins

        # source, pad and ESD
        net.admittance("pad", None, 1 / SOURCE_OHMS)
        net.source("pad", 1 / SOURCE_OHMS)
        net.noise_current(None, "pad", 4 * BOLTZMANN * T0 / SOURCE_OHMS, "source")
        y_pad, r_pad = pad_admittance(d["pad_c"], omega)
        net.admittance("pad", None, y_pad)
        net.series_thermal(None, "pad", r_pad, y_pad, kelvins, "pad")
        net.admittance("pad", None, self.esd)
        net.thermal(None, "pad", self.esd, kelvins, "esd")

        # base coil, with the driver's base resistance noise in series
        lb = d["lb"] * coil_scale
        y_lb = 1 / coil_impedance(lb, omega)
        net.admittance("pad", "bin", y_lb)
        net.series_thermal("pad", "bin", coil_resistance(lb), y_lb, kelvins, "base coil")
        collector, base, feed, r_b = self.driver(bias_code)
        net.series_thermal("pad", "bin", r_b, y_lb, kelvins, "base resistance")

        # cascode cell and the wire loads between cells
        net.multiport(("bin", "base", "e", "tank"), self.cascode[bias_code])
        net.admittance("bin", None, 1j * omega * d["wire_bin_c"])
        net.admittance("e", None, 1j * omega * d["wire_e_c"])
        net.admittance("tank", None, 1j * omega * d["wire_tank_c"])
        net.noise_current("base", "e", 2 * ELECTRON * base, "base shot")
        net.thermal("base", None, 1 / feed, kelvins, "feed resistor")
        net.noise_current("tank", "e", 2 * ELECTRON * collector, "collector shot")

        # emitter bus, wiring and coil to vss_rf
        coil_to_ground(net, "e", d["le"] * coil_scale, d["emitter_bus_l"] + d["emitter_wire_l"],
                       d["emitter_bus_r"] + d["emitter_wire_r"], kelvins, "emitter coil")

        # tank cell, its capacitance scaled with the spread, and the tank coil
        y_tank = self.tank[tank_code]
        y_tank = y_tank.real + 1j * cap_scale * y_tank.imag
        net.admittance("tank", None, y_tank)
        net.thermal("tank", None, y_tank, kelvins, "tank cell")
        coil_to_ground(net, "tank", d["lt"] * coil_scale, d["tank_loop_l"] + d["tank_wire_l"],
                       d["tank_loop_r"] + d["tank_wire_r"], kelvins, "tank coil")

        # buffer cell into the output wire and the mixer
        net.multiport(("tank", "out"), self.buffer[bias_code])
        net.admittance("out", None, 1j * omega * (d["wire_out_c"] + d["mixer_c"]))
        y_mixer = 1 / (d["mixer_r"] + 1 / (1j * omega * d["mixer_couple_c"]))
        net.admittance("out", None, y_mixer)
        net.series_thermal("out", None, d["mixer_r"], y_mixer, kelvins, "mixer")
        follower = self.blocks.follower[bias_code]
        net.noise_current(None, "out", 2 * ELECTRON * follower, "follower shot")
        net.noise_current("out", None, 2 * ELECTRON * follower, "sink shot")
        return net

    def response(self, tank_code, bias_code, coil_scale=1.0, cap_scale=1.0, noise=True):
        net = self.network(tank_code, bias_code, coil_scale, cap_scale)
        volts = net.solve()
        pad = volts[:, net.index["pad"]]
        out = volts[:, net.index["out"]]
        gain = 2 * out
        gamma = reflection(pad)
        nf_db = None
        if noise:
            shares = net.output_noise("out")
            nf_db = noise_figure_db(shares, ["source"])
        return Response(self.frequencies, gain, gamma, nf_db, net)

    def gain_db_at_centre(self, tank_code, bias_code, coil_scale=1.0, cap_scale=1.0):
        response = self.response(tank_code, bias_code, coil_scale, cap_scale, noise=False)
        return response.at(response.gain_db)

    def nonlinearity(self, bias_code):
        """g1, g2 and g3 of the collector current about the operating point."""
        volts, amperes = self.blocks.force[bias_code]
        return power_series(volts, amperes, self.blocks.driver[bias_code]["vbe_v"])

    def iip3_dbm(self, tank_code, bias_code):
        """Input third-order intercept at 5.2 GHz, available power of the
        differential 100 ohm source."""
        net = self.network(tank_code, bias_code)
        volts = net.solve()
        centre = int(np.argmin(np.abs(self.frequencies - CENTRE)))
        v_be = volts[centre, net.index["base"]] - volts[centre, net.index["e"]]
        v_out = volts[centre, net.index["out"]]
        row = net.transimpedance("out")[centre]
        z_collector = row[net.index["tank"]] - row[net.index["e"]]
        g1, g2, g3 = self.nonlinearity(bias_code)
        return available_dbm(intercept_emf(v_out, v_be, g3, z_collector))

    def supply_ma(self, bias_code):
        return self.blocks.bias[bias_code]["supply_a"] * 1e3
