import json
import math
import pathlib
from dataclasses import asdict, dataclass, field, fields

TAPS = ("pre", "main", "post")
EDGES = ("rise", "fall")
UI = 62.5e-12
STEP_PERIOD = 500e-12
PRE_BITS, POST_BITS = 4, 6
TRIMS = 128
TRIM_BITS = 7
# the trim that gives no correction
MID_TRIM = 64
OST_CODES = 64
# the lane's bench clock, high 65 ps and low 60 ps at half supply
CLOCK_HIGH_PS = 65.0
OPTIONAL = ("ui", "notes", "clock_high_ps")


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """Characterised figures of one corner, in SI units unless a name says otherwise.

    pad_steps holds, for each tap and for its data rising and falling, the differential current that
    the driver delivers into the held pads after a data edge at time 0, normalised to go from 0 to 1.
    far_end_step is the far-end differential voltage after a current step of 1 A (current sunk from
    txn minus current sunk from txp), through terminations, pads, driver capacitance and channel.
    trim_mismatch_ps and pad_mismatch_ps belong to the bench clock that is high for clock_high_ps.
    """

    corner: str
    vdd: float
    source: str
    generated_by: str
    sample_period: float
    pad_steps: dict
    far_end_step: list
    pad_resistance: float
    pre_bit_currents: list
    post_bit_currents: list
    main_zero_current: float
    main_pre_bit_currents: list
    main_post_bit_currents: list
    trim_mismatch_ps: list
    pad_mismatch_ps: float
    detector_gain: float
    detector_tau_fast: float
    detector_tau_slow: float
    detector_settle_cycles: int
    comparator_codes: list
    comparator_trip_volts: list
    noise_rms_volts: float
    noise_band: list
    output_resistance: float
    output_capacitance: float
    common_mode: float
    cpu_seconds: float
    ui: float = UI
    notes: dict = field(default_factory=dict)
    clock_high_ps: float = CLOCK_HIGH_PS

    def save(self, path):
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ModelError(f"no parameter file {path}") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ModelError(f"{path} is not a parameter file: {error}") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path} is not a parameter file")
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.name not in OPTIONAL}
        missing = sorted(required - data.keys())
        if missing:
            raise ModelError(f"{path} lacks {', '.join(missing)}")
        unknown = sorted(data.keys() - names)
        if unknown:
            raise ModelError(f"{path} holds unknown entries {', '.join(unknown)}")
        params = cls(**data)
        try:
            params.check()
        except (TypeError, KeyError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from None
        return params

    def check(self):
        """Raise ModelError on a table of the wrong size or a value that is not finite."""
        def finite(name, values, size=None):
            if not isinstance(values, list) or (size is not None and len(values) != size):
                raise ModelError(f"{name} must be a list of {size or 'some'} numbers")
            if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                raise ModelError(f"{name} holds a value that is not a finite number")

        for tap in TAPS:
            for edge in EDGES:
                finite(f"pad_steps {tap} {edge}", self.pad_steps[tap][edge])
            if len(self.pad_steps[tap]["rise"]) != len(self.pad_steps[tap]["fall"]):
                raise ModelError(f"pad_steps {tap}: rising and falling steps differ in length")
        finite("far_end_step", self.far_end_step)
        finite("pre_bit_currents", self.pre_bit_currents, PRE_BITS)
        finite("post_bit_currents", self.post_bit_currents, POST_BITS)
        finite("main_pre_bit_currents", self.main_pre_bit_currents, PRE_BITS)
        finite("main_post_bit_currents", self.main_post_bit_currents, POST_BITS)
        finite("trim_mismatch_ps", self.trim_mismatch_ps, TRIMS)
        finite("comparator_codes", self.comparator_codes)
        finite("comparator_trip_volts", self.comparator_trip_volts, len(self.comparator_codes))
        finite("noise_band", self.noise_band, 2)
        scalars = ("vdd", "sample_period", "pad_resistance", "main_zero_current", "pad_mismatch_ps",
                   "detector_gain", "detector_tau_fast", "detector_tau_slow", "noise_rms_volts", "ui", "clock_high_ps")
        finite("scalars", [getattr(self, name) for name in scalars])
        if self.sample_period <= 0 or self.detector_tau_slow <= 0 or self.detector_tau_fast <= 0:
            raise ModelError("time constants and the sample period must be positive")
        if not 10 < self.clock_high_ps < 115:
            raise ModelError("clock_high_ps must leave room for the clock's 10 ps edges in its 125 ps period")
        if sorted(self.comparator_codes) != self.comparator_codes or self.comparator_codes[0] != 0 \
                or self.comparator_codes[-1] != OST_CODES - 1:
            raise ModelError("comparator_codes must rise from 0 to 63")
        if not isinstance(self.detector_settle_cycles, int) or self.detector_settle_cycles < 1:
            raise ModelError("detector_settle_cycles must be a positive count")
        if len(self.far_end_step) * self.sample_period < 128 * self.ui:
            raise ModelError("far_end_step is shorter than 128 UI")
