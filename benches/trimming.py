"""Loaded resonator under ngspice"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kaybandpass import resonance, trim  # noqa: E402
from kaybandpass.ngspice import NgSpice  # noqa: E402

F0_HZ = 10.7e6
SUPPLY_RANGE_V = (1.71, 1.89)
FTRIM_BITS = 6
QTRIM_BITS = 4

# ac sweeps: a coarse one finds the peak, a fine one of +/- 3% resolves Q up to a few hundred
COARSE_SWEEP = "ac lin 301 4e6 24e6"
FINE_POINTS = 241
FINE_SPAN = 0.03
FINE_SPAN_Q = 10
FINE_SWEEPS = 5

# A point near one already measured starts its fine sweep at a predicted f0 and skips the coarse
# one. Each ac run solves its own operating point, which costs far more than the sweep's points,
# so a fit more than FINE_CENTRE from the sweep's centre is swept again around it.
FINE_CENTRE = 0.005
BANK_STEP = (trim.BANK_SPAN - 1) / (2**6 - 1)

# Ringing after a release from power-down, timed as in loaded_resonator.spice: PD falls at 20 ns,
# SHORT at clock 56 and the input pulse 50 ns later. Trapezoidal integration adds no numerical
# damping, so the decay is the circuit's.
RINGING_RUN = "tran 0.25n 4.1u 0 0.25n"
RELEASE_S = 20e-9
EDGE_S = 200e-12
SHORT_FALLS_S = RELEASE_S + 55.5 * 23.364e-9
RINGING_FROM_S = SHORT_FALLS_S + 150e-9


# ngspice keeps the first definition of a subcircuit, so a cell that signoff hands over in the
# netlist (extracted or listed) wins over these schematic copies
LOADED_CELLS = ("resonator", "bias", "dac", "comparator")


class Conditions:
    """The corner that signoff hands a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vddd = float(os.environ.get("SIGNOFF_VDDD", self.vdd))
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.temp = os.environ.get("SIGNOFF_TEMP", "")

    def __str__(self):
        return f"{self.corner} {self.vdd:g} V {self.temp} C"


def bits(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


class LoadedResonator:
    """The resonator with the DAC outputs and comparator input on its nodes, one ngspice session."""

    def __init__(self, conditions):
        self.conditions = conditions
        self.ng = NgSpice()
        deck = [
            "* loaded resonator",
            f'.include "{conditions.header}"',
            f'.include "{conditions.netlist}"',
            *[f'.include "{ROOT}/cells/{cell}.spice"' for cell in LOADED_CELLS],
            f'.include "{ROOT}/benches/loaded_resonator.spice"',
            ".end",
        ]
        self.ng.load(deck)
        self.supply = conditions.vdd
        self.codes = (0, 0)
        self.evaluations = 0
        self.found_at = {}
        self.found = self.found_at.setdefault(float(conditions.temp) if conditions.temp else None, {})

    def set_supply(self, volts):
        self.supply = volts
        self.ng.command(f"alter vdda = {volts}")
        self.ng.command(f"alter vddd = {volts}")
        self.ng.command(f"alter vq = {volts}")
        self.set_codes(*self.codes)

    def set_codes(self, ftrim, qtrim):
        self.codes = (ftrim, qtrim)
        for bit, value in enumerate(bits(ftrim, FTRIM_BITS)):
            self.ng.command(f"alter vftrim{bit} = {value * self.supply}")
        for bit, value in enumerate(bits(qtrim, QTRIM_BITS)):
            self.ng.command(f"alter vqtrim{bit} = {value * self.supply}")

    def _node_b(self, analysis):
        self.ng.command("destroy all")
        self.ng.command("save bp bn")
        self.ng.run(analysis)
        return self.ng.vector("bp") - self.ng.vector("bn")

    def ac(self, guess_hz=None):
        """f0 and Q of node B: a coarse sweep or a guessed f0, then fine sweeps narrowed to the peak."""
        self.evaluations += 1
        if guess_hz is None:
            coarse = self._node_b(COARSE_SWEEP)
            frequency = np.real(self.ng.vector("frequency"))
            peak = frequency[int(np.argmax(np.abs(coarse)))]
        else:
            peak = guess_hz
        span = FINE_SPAN
        for _ in range(FINE_SWEEPS):
            centre = peak
            fine = self._node_b(f"ac lin {FINE_POINTS} {peak * (1 - span):.9g} {peak * (1 + span):.9g}")
            frequency = np.real(self.ng.vector("frequency"))
            peak = frequency[int(np.argmax(np.abs(fine)))]
            try:
                found = resonance.fit_bandpass(frequency, fine)
            except resonance.ResonanceError as error:
                if "near the peak" not in str(error) and "edge of the sweep" not in str(error):
                    raise
                if guess_hz is not None and "edge of the sweep" in str(error):
                    return self.ac()
                span /= 8
                continue
            if guess_hz is not None and abs(found.f0_hz / centre - 1) > FINE_CENTRE:
                peak = found.f0_hz
                continue
            if abs(found.q) * span <= 2 * FINE_SPAN_Q:
                return found
            span = FINE_SPAN_Q / abs(found.q)
            peak = found.f0_hz
        raise resonance.ResonanceError(f"peak not resolved after {FINE_SWEEPS} sweeps")

    def ringing(self):
        """f0 and Q of node B from the free ringing after a release from power-down and the input pulse."""
        for source, falls in (("vpd", RELEASE_S), ("vshort", SHORT_FALLS_S)):
            self.ng.command(f"alter @{source}[pulse] = [ {self.supply:g} 0 {falls - EDGE_S / 2:.6g} "
                            f"{EDGE_S:g} {EDGE_S:g} 1 2 ]")
        signal = self._node_b(RINGING_RUN)
        time = np.real(self.ng.vector("time"))
        keep = time >= RINGING_FROM_S
        return resonance.ringing(time[keep], signal[keep])

    def guess_f0(self, ftrim, qtrim, volts):
        """f0 predicted from the nearest point measured, with f0 taken as proportional to 1/C."""
        if not self.found:
            return None
        nearest = min(self.found, key=lambda key: (abs(key[1] - qtrim) + abs(key[0] - ftrim) / 8
                                                   + abs(key[2] - volts) * 20, key))
        near_f0 = self.found[nearest].f0_hz

        # Take the bank's step from the two furthest codes measured at that QTRIM and supply
        step = BANK_STEP
        row = sorted((key[0], found.f0_hz) for key, found in self.found.items() if key[1:] == nearest[1:])
        if len(row) > 1 and row[0][0] != row[-1][0]:
            (low_code, low_f0), (high_code, high_f0) = row[0], row[-1]
            step = (low_f0 - high_f0) / (high_f0 * high_code - low_f0 * low_code)
        return near_f0 * (1 + step * nearest[0]) / (1 + step * ftrim)

    def measure(self, ftrim, qtrim, volts=None):
        """f0 and Q at the codes and supply, each point simulated once."""
        volts = self.supply if volts is None else volts
        key = (ftrim, qtrim, volts)
        if key in self.found:
            return self.found[key].f0_hz, self.found[key].q
        if volts != self.supply:
            self.set_supply(volts)
        self.set_codes(ftrim, qtrim)
        try:
            found = self.ac(self.guess_f0(ftrim, qtrim, volts))
        except resonance.ResonanceError as error:
            print(f"  FTRIM {ftrim:2d}, QTRIM {qtrim:2d} at {self.supply:g} V: no resonance ({error})", flush=True)
            return None, None
        self.found[key] = found
        print(f"  FTRIM {ftrim:2d}, QTRIM {qtrim:2d} at {self.supply:g} V: f0 {found.f0_hz / 1e6:.4f} MHz, "
              f"Q {found.q:.1f}", flush=True)
        return found.f0_hz, found.q

    def set_temperature(self, celsius):
        """Simulate the runs that follow at another temperature; every run re-evaluates the models."""
        self.ng.command(f"option temp={celsius}")
        self.found = self.found_at.setdefault(float(celsius), {})


def search(resonator):
    """Run the trim search at the corner's supply, with Q and f0 judged over the supply range."""
    supply = resonator.conditions.vdd
    print(f"trim search at {resonator.conditions}, supply ends {SUPPLY_RANGE_V[0]:g} and {SUPPLY_RANGE_V[1]:g} V",
          flush=True)
    result = trim.search(resonator.measure, supply, SUPPLY_RANGE_V, f_target=F0_HZ)
    least, greatest = result.inverse_q_span
    print(f"chosen FTRIM {result.ftrim}, QTRIM {result.qtrim} after {result.rounds} rounds, "
          f"{result.measurements} points: worst f0 error {result.worst_f0_error * 100:.3f}%, "
          f"1/Q from {least:.5f} to {greatest:.5f}", flush=True)
    resonator.set_supply(supply)
    resonator.set_codes(result.ftrim, result.qtrim)
    return result


# One bank unit under the full-scale swing of its node (0.50 V peak differential on node A, so
# 0.25 V a side)
UNIT_SWING_V = 0.25
UNIT_NODE_V = 1.1
UNIT_DEVICES = ("XCAP0", "XM3")
PLATE_SWEEP = "dc vplate -0.6 0.8 0.002"
PHASES = 256


def bank_unit_lines():
    """The lowest bit's MIM unit and its switch, as the schematic sizes them."""
    text = (ROOT / "cells" / "resonator.spice").read_text().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in UNIT_DEVICES:
            model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            found[words[0]] = " ".join(word for word in words[model:] if not word.startswith(("m=", "mf=")))
    missing = [name for name in UNIT_DEVICES if name not in found]
    if missing:
        raise SystemExit(f"bank unit not found in cells/resonator.spice: {', '.join(missing)}")
    return [f"XC NODE PLATE {found['XCAP0']}", f"XM PLATE GATE 0 0 {found['XM3']}"]


class PumpedPlate:
    """Settled level of an off plate under the node swing, and what it does to the unit's capacitance.

    The trim search's ac run sees an off plate at its dc level near VSS. In the running macro the
    swing takes the plate below VSS at each trough, where the off switch conducts, and the plate's
    mean rises until the charge that the switch and the junctions pass over one cycle is zero. The
    currents at 10.7 MHz follow the plate voltage, so that level comes from the plate's dc current
    against voltage averaged over one cycle of the swing, with no long transient. Both runs load
    their own deck, so this comes after every run of the loaded resonator."""

    def __init__(self, conditions):
        self.conditions = conditions
        self.ng = NgSpice()

    def _load(self, title, plate_lines):
        deck = [
            f"* {title}",
            f'.include "{self.conditions.header}"',
            f"Vnode NODE 0 dc {UNIT_NODE_V} ac 1",
            "Vgate GATE 0 dc 0",
            *plate_lines,
            *bank_unit_lines(),
            ".end",
        ]
        self.ng.load(deck)

    def _fixture(self):
        """A 1 Gohm bias through which an ideal source sets the plate's dc level, a fixture of this
        measurement only; at 10.7 MHz it adds nothing to the unit's capacitance."""
        return ["Vbias BIAS 0 dc 0", "Rbias BIAS PLATE 1e9"]

    def _ac(self):
        self.ng.command("destroy all")
        self.ng.run(f"ac lin 2 {F0_HZ:g} {F0_HZ * 1.001:g}")
        capacitance = float(-np.mean(np.imag(self.ng.vector("vnode#branch"))) / (2 * np.pi * F0_HZ))
        follows = float(np.mean(np.abs(self.ng.vector("plate"))))
        return capacitance, follows

    def level(self):
        # Take the plate's dc current against its voltage with the switch off
        self._load("bank unit plate current", ["Vplate PLATE 0 dc 0"])
        self.ng.command("destroy all")
        self.ng.run(PLATE_SWEEP)
        volts = np.real(self.ng.vector("v-sweep"))
        into_plate = np.real(self.ng.vector("vplate#branch"))
        phase = np.sin(2 * np.pi * (np.arange(PHASES) + 0.5) / PHASES)

        # Find the mean at which a cycle passes no charge, with the plate's share of the node swing
        # taken at that mean
        self._load("bank unit swing", self._fixture())
        mean = 0.0
        for _ in range(3):
            self.ng.command(f"alter vbias dc = {mean:g}")
            _, follows = self._ac()
            swing = UNIT_SWING_V * follows
            low, high = volts[0] + swing, volts[-1] - swing
            net = lambda level: float(np.mean(np.interp(level + swing * phase, volts, into_plate)))
            if not net(low) > 0 > net(high):
                raise SystemExit(f"no settled plate level between {low:.3f} and {high:.3f} V")
            for _ in range(40):
                middle = (low + high) / 2
                low, high = (middle, high) if net(middle) > 0 else (low, middle)
            mean = (low + high) / 2
        self.swing = swing
        return mean

    def capacitances(self, plate_levels):
        """Capacitance that one unit puts on its node at 10.7 MHz: on, and off with its plate at each level."""
        self._load("bank unit capacitance", self._fixture())
        off = []
        for volts in plate_levels:
            self.ng.command(f"alter vbias dc = {volts:g}")
            off.append(self._ac()[0])
        self.ng.command("alter vbias dc = 0")
        self.ng.command(f"alter vgate dc = {self.conditions.vdd:g}")
        return self._ac()[0], off
