"""The model's parameters, in SI units, and their file (TOML). The model bench writes one
for each corner from its block simulations; any design's figures can be written by hand
in the same form."""
import math
import tomllib
from dataclasses import dataclass, fields

BANKS = ("c1", "c10")

# name: what it is (unit)
DESCRIPTION = {
    "corner": "where the figures come from",
    "temp": "temperature (C)",
    "t_int": "integration time T (s)",
    "c_f": "feedback capacitance of each bank in the core, strays across it included (F)",
    "k": "C_in/C_f measured on the CTIA, each bank (1)",
    "a0": "OTA open-loop DC gain over the output swing (1)",
    "g_m": "OTA transconductance (S)",
    "c_load_f": "C_L + C_f at the OTA output while integrating, each bank (F)",
    "q_inj": "charge the reset switch leaves on SUM at release, as an output step times C_f (C)",
    "q_ped": "charge the S/H switch leaves on HOLD at opening, at full scale (C)",
    "c_h": "hold capacitance (F)",
    "i_leak": "current into SUM with no light, dark current aside: photodiode junction and switches (A)",
    "i_dark": "photodiode dark current at t_dark (A)",
    "t_dark": "temperature at which the dark current is i_dark (C)",
    "dark_doubling": "temperature step that doubles the dark current (C)",
    "dark": "dark current on (1) or set to zero (0)",
    "q_reset": "rms charge frozen on SUM at release: reset switch and VREF source (C)",
    "f_cl": "closed-loop bandwidth of the integrating loop, 10 nA range (Hz)",
    "f_reset": "noise bandwidth of the reset loop at the frozen-charge readout, as one pole, 10 nA range (Hz)",
    "ota_white": "OTA input-referred white density (V^2/Hz)",
    "ota_flicker": "OTA input-referred 1/f density at 1 Hz (V^2)",
    "r_ref": "VREF source resistance (Ohm)",
    "c_ref": "VREF decoupling capacitance (F)",
    "sh_noise": "rms noise the S/H switch leaves on HOLD (V)",
    "buffer_noise": "rms buffer noise at OUT on the ADC's load (V)",
    "sh_buffer_frozen_noise": "rms noise of the S/H's and the buffer's generators frozen on SUM at release (V)",
    "core_noise": "rms noise of the core's devices outside the OTA, frozen and at READ, the open reset switch at READ (V)",
    "photodiode_noise": "rms noise of the photodiode's series resistance, frozen and at READ, and its shot noise frozen (V)",
    "drive_noise": "rms noise of the driver rail and the level shifters, frozen and at READ (V)",
    "f_low": "lowest noise frequency, the noise bench's start (Hz)",
    "f_high": "highest noise frequency (Hz)",
}


class ParameterError(ValueError):
    """A parameter file that is missing a value, has an unknown one, or a bad number."""


@dataclass
class Parameters:
    corner: str
    temp: float
    t_int: float
    c_f: dict
    k: dict
    a0: float
    g_m: float
    c_load_f: dict
    q_inj: float
    q_ped: float
    c_h: float
    i_leak: float
    i_dark: float
    t_dark: float
    dark_doubling: float
    dark: bool
    q_reset: float
    f_cl: float
    f_reset: float
    ota_white: float
    ota_flicker: float
    r_ref: float
    c_ref: float
    sh_noise: float
    buffer_noise: float
    sh_buffer_frozen_noise: float
    core_noise: float
    photodiode_noise: float
    drive_noise: float
    f_low: float
    f_high: float


POSITIVE = {"t_int", "a0", "g_m", "c_h", "q_reset", "f_cl", "f_reset", "ota_white", "r_ref",
            "c_ref", "f_low", "f_high", "dark_doubling"}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {value} is not finite")
    if name in POSITIVE and value <= 0:
        raise ParameterError(f"{name}: {value} must be positive")
    return value


def from_dict(data):
    names = {f.name for f in fields(Parameters)}
    unknown = set(data) - names
    missing = names - set(data)
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(sorted(unknown))}")
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(sorted(missing))}")
    values = {}
    for name in names:
        value = data[name]
        if name == "corner":
            values[name] = str(value)
        elif name == "dark":
            if value not in (0, 1, True, False):
                raise ParameterError(f"dark: {value!r} is not 0 or 1")
            values[name] = bool(value)
        elif name in ("c_f", "k", "c_load_f"):
            if not isinstance(value, dict) or set(value) != set(BANKS):
                raise ParameterError(f"{name}: give both banks, {' and '.join(BANKS)}")
            values[name] = {bank: _number(f"{name}.{bank}", value[bank]) for bank in BANKS}
        else:
            values[name] = _number(name, value)
    for bank in BANKS:
        if values["c_f"][bank] <= 0:
            raise ParameterError(f"c_f.{bank} must be positive")
    return Parameters(**values)


def load(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as exc:
        raise ParameterError(f"{path}: {exc}") from exc
    return from_dict(data)


def dump(p, path, note):
    """Write p to path as TOML, each value with its description; note heads the file."""
    lines = [f"# {line}" for line in note.splitlines()]
    tables = []
    for f in fields(Parameters):
        value = getattr(p, f.name)
        if isinstance(value, dict):
            tables.append(f"\n[{f.name}]  # {DESCRIPTION[f.name]}")
            tables += [f"{bank} = {value[bank]:.8g}" for bank in BANKS]
        elif isinstance(value, bool):
            lines.append(f"{f.name} = {int(value)}  # {DESCRIPTION[f.name]}")
        elif isinstance(value, str):
            lines.append(f'{f.name} = "{value}"  # {DESCRIPTION[f.name]}')
        else:
            lines.append(f"{f.name} = {value:.8g}  # {DESCRIPTION[f.name]}")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines + tables) + "\n")
