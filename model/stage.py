"""Flip-over MDAC stage in the terms of the radix-based calibration technique."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Stage:
    """One stage. ratio is Cs/Cf, gain the OTA's DC gain (V/V), parasitic the summing-node capacitance over Cf."""

    ratio: float = 0.9
    gain: float = 4000.0
    parasitic: float = 0.0
    offset: float = 0.0
    threshold: float = 0.0

    @property
    def feedback(self):
        return 1.0 / (1.0 + self.ratio + self.parasitic)

    @property
    def delta(self):
        """Gain error of the closed loop, 1 + delta = 1 / (1 + 1/(A beta))."""
        return 1.0 / (1.0 + 1.0 / (self.gain * self.feedback)) - 1.0

    @property
    def alpha(self):
        """Input gain is 2 + alpha = 1 + Cs/Cf."""
        return self.ratio - 1.0

    @property
    def beta(self):
        """Reference gain is 1 + beta = Cs/Cf."""
        return self.ratio - 1.0

    def residue(self, vin, decision, vref, mid=False):
        """Vo = (1 + delta)((2 + alpha) Vi - D (1 + beta) Vref), with D = +1, -1, or 0 for the mid level."""
        level = 0 if mid else (1 if decision else -1)
        return (1 + self.delta) * ((2 + self.alpha) * vin - level * (1 + self.beta) * vref) + self.offset

    def decide(self, vin):
        return int(vin > self.threshold)


def equivalent_radix(stage, following):
    """r_i = (1 + beta_i)(1 + delta_i)(2 + alpha_(i+1)) / (1 + beta_(i+1))."""
    return (1 + stage.beta) * (1 + stage.delta) * (2 + following.alpha) / (1 + following.beta)


@dataclass(frozen=True)
class TermStage:
    """A stage in the paper's terms, with the OTA's gain over the swing, memory and noise from block runs.

    gains holds (output V, incremental OTA gain) points. The gain error moves with the output by the
    closed loop's 1 / (1 + 1/(A f)) against the table's mean, with the capacitors' feedback factor f."""

    alpha: float
    beta: float
    delta: float
    offset: float = 0.0
    threshold: float = 0.0
    gains: tuple = ()
    memory: float = 0.0
    noise: float = 0.0

    @property
    def feedback(self):
        return 1.0 / (2.0 + self.alpha)

    def compression(self, vout):
        """Gain of the closed loop at vout over its mean across the table, 1 with no table."""
        if not self.gains:
            return 1.0
        outputs = [point[0] for point in self.gains]
        values = [1.0 / point[1] for point in self.gains]
        if vout <= outputs[0]:
            inverse = values[0]
        elif vout >= outputs[-1]:
            inverse = values[-1]
        else:
            upper = next(index for index, level in enumerate(outputs) if level >= vout)
            share = (vout - outputs[upper - 1]) / (outputs[upper] - outputs[upper - 1])
            inverse = values[upper - 1] + share * (values[upper] - values[upper - 1])
        mean = sum(values) / len(values)
        return (1.0 + mean / self.feedback) / (1.0 + inverse / self.feedback)

    def residue(self, vin, decision, vref, mid=False):
        level = 0 if mid else (1 if decision else -1)
        ideal = (1 + self.delta) * ((2 + self.alpha) * vin - level * (1 + self.beta) * vref)
        return ideal * self.compression(ideal) + self.offset

    def decide(self, vin):
        return int(vin > self.threshold)
