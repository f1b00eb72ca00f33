"""Behavioural model of the pinstack driver, as a half circuit of the differential path."""

import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

from pinstack.measure import MeasureError, ac_figures

TERMINATION_OHM = 50.0
TARGET_CURRENT = 40e-3
REFERENCE_K = 290.0
DIFFERENTIAL_OHM = 100.0
BAND = (1e6, 20e9)


def omega(freq):
    return 2j * np.pi * np.asarray(freq, dtype=float)


@dataclass
class Predriver:
    """Pair current from the pin voltage through the input coupling and one pole, into R_D || C_D."""

    gm_s: float
    coupling_hz: float
    pole_hz: float
    load_ohm: float
    load_f: float
    cubic_a_v3: float = 0.0
    noise_ratio: float = 0.0
    source_v2_hz: float = 0.0

    def transconductance(self, freq):
        ratio = 1j * np.asarray(freq, dtype=float) / self.coupling_hz
        return self.gm_s * ratio / (1 + ratio) / (1 + 1j * np.asarray(freq, dtype=float) / self.pole_hz)

    def output_admittance(self, freq):
        return 1 / self.load_ohm + omega(freq) * self.load_f


@dataclass
class Core:
    """One arm: Cc into the M1 gate, Rb and C_g there, Rf with Cfb back from the drain, and the stack's G_m.

    bridge_f is the drawn feedback path's own capacitance from drain to gate, which sets
    the feedback above a few GHz."""

    input_f: float
    coupling_f: float
    bias_ohm: float
    gate_f: float
    feedback_ohm: float
    feedback_f: float
    bridge_f: float
    gm_s: float
    gm_pole_hz: float
    output_s: float
    output_f: float
    square_a_v2: float = 0.0
    cubic_a_v3: float = 0.0
    noise_v2_hz: float = 0.0

    def admittances(self, freq):
        s = omega(freq)
        return {
            "input": s * self.input_f,
            "coupling": s * self.coupling_f,
            "gate": 1 / self.bias_ohm + s * self.gate_f,
            "feedback": 1 / (self.feedback_ohm + 1 / (s * self.feedback_f)) + s * self.bridge_f,
            "gm": self.gm_s / (1 + s / (2 * np.pi * self.gm_pole_hz)),
            "output": self.output_s + s * self.output_f,
        }

    def two_port(self, freq):
        """Y-parameters from the core's input to its drain, with the gate node reduced out."""
        y = self.admittances(freq)
        gate_node = y["coupling"] + y["gate"] + y["feedback"]
        return np.moveaxis(np.array([
            [y["input"] + y["coupling"] - y["coupling"] ** 2 / gate_node,
             -y["coupling"] * y["feedback"] / gate_node],
            [(y["gm"] - y["feedback"]) * y["coupling"] / gate_node,
             y["output"] + y["feedback"] + (y["gm"] - y["feedback"]) * y["feedback"] / gate_node],
        ]), -1, 0)


@dataclass
class Load:
    """Pad, bond wire and 50 ohm arm of the modulator, with the choke to the rail."""

    pad_f: float = 150e-15
    bond_h: float = 0.5e-9
    termination_ohm: float = TERMINATION_OHM
    choke_h: float = 1e-6
    choke_ohm: float = 1.0
    choke_parallel_ohm: float = 188e3

    def choke_admittance(self, freq):
        s = omega(freq)
        return 1 / (self.choke_ohm + s * self.choke_h) + 1 / self.choke_parallel_ohm

    def admittance(self, freq):
        s = omega(freq)
        return s * self.pad_f + self.choke_admittance(freq) + 1 / (self.termination_ohm + s * self.bond_h)

    def to_termination(self, freq):
        """Termination voltage over drain voltage."""
        return self.termination_ohm / (self.termination_ohm + omega(freq) * self.bond_h)


@dataclass
class Trim:
    """Output-stage current at code 0 and the step of each bit, LSB first."""

    base_a: float
    steps_a: list = field(default_factory=list)

    def current(self, code):
        if not 0 <= code <= 15:
            raise MeasureError(f"trim code {code} lies outside 0 to 15")
        return self.base_a + sum(step for bit, step in enumerate(self.steps_a) if code >> bit & 1)


@dataclass
class Model:
    predriver: Predriver
    core: Core
    load: Load
    trim: Trim
    temp_c: float = 27.0
    noise_at_hz: float = 1e9

    # Linear network: nodes d (pre-driver output), g (M1 gate), o (drain)

    def matrix(self, freq, source=None):
        """Nodal admittance of the half circuit; source replaces the pre-driver's output admittance."""
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        y = self.core.admittances(np.abs(freq))
        d_node = (self.predriver.output_admittance(np.abs(freq)) if source is None else source) \
            + y["input"] + y["coupling"]
        matrix = np.zeros((len(freq), 3, 3), dtype=complex)
        matrix[:, 0, 0] = d_node
        matrix[:, 0, 1] = matrix[:, 1, 0] = -y["coupling"]
        matrix[:, 1, 1] = y["coupling"] + y["gate"] + y["feedback"]
        matrix[:, 1, 2] = -y["feedback"]
        matrix[:, 2, 1] = y["gm"] - y["feedback"]
        matrix[:, 2, 2] = y["output"] + y["feedback"] + self.load.admittance(np.abs(freq))
        # negative frequencies stand for conjugate phasors
        negative = freq < 0
        matrix[negative] = np.conj(matrix[negative])
        return matrix

    def response(self, freq, node, source=None):
        """Node voltages per unit current into node (0 d, 1 g, 2 o)."""
        matrix = self.matrix(freq, source)
        drive = np.zeros((matrix.shape[0], 3), dtype=complex)
        drive[:, node] = 1
        return np.linalg.solve(matrix, drive[..., None])[..., 0]

    def to_termination(self, freq):
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        ratio = self.load.to_termination(np.abs(freq))
        return np.where(freq < 0, np.conj(ratio), ratio)

    def pin_current(self, freq):
        """Current into node d per volt at the pins (the pair's Norton current)."""
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        current = -self.predriver.transconductance(np.abs(freq))
        return np.where(freq < 0, np.conj(current), current)

    def gain(self, freq):
        """Termination voltage over pin voltage."""
        nodes = self.response(freq, 0) * self.pin_current(freq)[:, None]
        return nodes[:, 2] * self.to_termination(freq)

    def band(self, points=600):
        freq = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), points)
        figures = ac_figures(freq, self.gain(freq))
        return figures["f_low_hz"], figures["f_high_hz"]

    # Third order, by nonlinear currents: a memoryless cubic behind the pre-driver's input
    # network, and a square and cubic law of the stack's drain current in the M1 gate voltage.
    # With a source admittance given, the core alone is driven at node d and the input is v_d.

    def first_order(self, freq, source=None):
        """Node voltages per volt of input."""
        if source is None:
            return self.response(freq, 0) * self.pin_current(freq)[:, None]
        nodes = self.response(freq, 0, source)
        return nodes / nodes[:, :1]

    def second_order(self, first, second, source=None):
        """Node voltages at first + second from the stack's square law, per volt squared of input."""
        gate = self.first_order([first, second], source)[:, 1]
        drain = self.core.square_a_v2 * gate[0] * gate[1]
        return -self.response([first + second], 2, source)[0] * drain

    def third_order(self, first, second, third, source=None):
        """Termination voltage of the third-order kernel, per volt cubed of input."""
        slots = [first, second, third]
        gate = self.first_order(slots, source)[:, 1]
        pairs = {(0, 1): (2,), (0, 2): (1,), (1, 2): (0,)}
        interaction = sum(gate[other] * self.second_order(slots[i], slots[j], source)[1]
                          for (i, j), (other,) in pairs.items())
        drain = self.core.cubic_a_v3 * np.prod(gate) + (2 / 3) * self.core.square_a_v2 * interaction
        total = sum(slots)
        nodes = -self.response([total], 2, source)[0] * drain
        if source is None:
            # The pair's cubic is fitted on its current into the port, so it enters node d negated.
            inner = self.pin_current(slots) / self.pin_current([1e9])[0]
            nodes = nodes - self.response([total], 0)[0] * self.predriver.cubic_a_v3 * np.prod(inner)
        return nodes[2] * self.to_termination([total])[0]

    def two_tone(self, first_hz, second_hz, input_dbm):
        """Output tones and third-order products for two equal tones; levels are powers of the
        differential voltage in 100 ohm."""
        amplitude = math.sqrt(2 * DIFFERENTIAL_OHM * 1e-3 * 10 ** (input_dbm / 10)) / 2
        tone = abs(self.gain([first_hz])[0]) * amplitude
        low = 0.75 * amplitude ** 3 * abs(self.third_order(first_hz, first_hz, -second_hz))
        high = 0.75 * amplitude ** 3 * abs(self.third_order(second_hz, second_hz, -first_hz))

        def dbm(half):
            return 10 * math.log10((2 * half) ** 2 / 2 / DIFFERENTIAL_OHM / 1e-3)

        pout = dbm(tone)
        im3 = max(low, high)
        if im3 <= 0:
            raise MeasureError("the model has no third-order term")
        return {
            "pout_dbm": pout,
            "im3_low_dbm": dbm(low),
            "im3_high_dbm": dbm(high),
            "oip3_dbm": pout + (pout - dbm(im3)) / 2,
        }

    def oip3_dbm(self, first_hz=995e6, second_hz=1005e6):
        return self.two_tone(first_hz, second_hz, -40.0)["oip3_dbm"]

    # Noise, referred through the same network

    def source_transfer(self, freq):
        """Termination voltage per volt of open-circuit noise at the pre-driver's output."""
        drive = self.predriver.output_admittance(freq)
        return self.response([freq], 0)[0, 2] * drive * self.to_termination([freq])[0]

    def noise_figure_db(self):
        """The source's noise is simulated at the circuit temperature and referred to 290 K here."""
        if self.predriver.source_v2_hz <= 0:
            raise MeasureError("the model holds no source noise")
        source = self.predriver.source_v2_hz * abs(self.source_transfer(self.noise_at_hz)) ** 2
        added = source * self.predriver.noise_ratio + self.core.noise_v2_hz
        reference = source * REFERENCE_K / (self.temp_c + 273.15)
        return 10 * math.log10((added + reference) / reference)

    # Records

    def to_json(self, path, extra=None):
        record = {"predriver": asdict(self.predriver), "core": asdict(self.core), "load": asdict(self.load),
                  "trim": asdict(self.trim), "temp_c": self.temp_c, "noise_at_hz": self.noise_at_hz}
        record.update(extra or {})
        with open(path, "w") as handle:
            json.dump(record, handle, indent=1)

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                record = json.load(handle)
        except (OSError, json.JSONDecodeError) as problem:
            raise MeasureError(f"cannot read the model's parameters from {path}: {problem}") from None
        try:
            return cls(Predriver(**record["predriver"]), Core(**record["core"]), Load(**record["load"]),
                       Trim(**record["trim"]), record["temp_c"], record["noise_at_hz"])
        except (KeyError, TypeError) as problem:
            raise MeasureError(f"{path} does not hold a whole model: {problem}") from None
