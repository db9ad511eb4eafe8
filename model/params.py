import dataclasses
import json
import math
import pathlib

from . import response as model_response

CODES = 64
SAMPLERS = 8
TRIM_CODES = 16
WINDOW_POINTS = 5

TEXTS = ("corner", "source")
# texts a parameter file may leave out, and their value then
OPTIONAL = {"made_from": ""}
NUMBERS = ("ui", "response_reference", "offset_sigma", "sensitivity", "pi_settle",
           "bias_settle", "clock_start", "cmp_offset")
LISTS = {"window": WINDOW_POINTS, "data_phase": CODES, "edge_phase": CODES,
         "sampler_skew": SAMPLERS, "sampler_offset": SAMPLERS, "replica_margin": TRIM_CODES}
# the two responses (model/response.py): each a table of PHASES rows of 2^L entries (L, the
# history, at least 3: the fit takes 5, a pulse's response 3), and PHASES rows of pre-cursors and
# of post-cursors, each at least one a row
RESPONSES = ("response", "waveform")
POSITIVE = ("ui",)
NOT_NEGATIVE = ("offset_sigma", "sensitivity", "pi_settle", "bias_settle", "clock_start")


@dataclasses.dataclass(frozen=True)
class Params:
    corner: str
    source: str
    ui: float
    response_reference: float
    response_table: tuple
    response_pre: tuple
    response_post: tuple
    waveform_table: tuple
    waveform_pre: tuple
    waveform_post: tuple
    window: tuple
    data_phase: tuple
    edge_phase: tuple
    sampler_skew: tuple
    sampler_offset: tuple
    offset_sigma: float
    sensitivity: float
    pi_settle: float
    bias_settle: float
    clock_start: float
    term_ohms: tuple
    replica_margin: tuple
    cmp_offset: float
    made_from: str = ""


KEYS = tuple(field.name for field in dataclasses.fields(Params))


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{key}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{key}: {value!r} is not finite")
    return float(value)


def _numbers(key, values, length):
    if not isinstance(values, (list, tuple)):
        raise ValueError(f"{key}: expected a list, got {type(values).__name__}")
    if not values:
        raise ValueError(f"{key}: empty")
    if length is not None and len(values) != length:
        raise ValueError(f"{key}: {len(values)} values, expected {length}")
    return tuple(_number(f"{key}[{k}]", value) for k, value in enumerate(values))


def _rows(key, values, width=None):
    """A list of PHASES rows of numbers, all of one length (width, or any of at least one)."""
    rows = model_response.PHASES
    if not isinstance(values, (list, tuple)) or len(values) != rows:
        raise ValueError(f"{key}: expected {rows} rows")
    table = tuple(_numbers(f"{key}[{j}]", row, width) for j, row in enumerate(values))
    if len({len(row) for row in table}) != 1:
        raise ValueError(f"{key}: rows of unequal length")
    return table


def check(fields):
    """Params from a mapping of the parameter file's keys; ValueError names the first bad key."""
    if not isinstance(fields, dict):
        raise ValueError("parameter file must hold one JSON object")
    for key in KEYS:
        if key not in fields and key not in OPTIONAL:
            raise ValueError(f"{key}: missing")
    for key in fields:
        if key not in KEYS:
            raise ValueError(f"{key}: not a parameter of the model")

    values = {}
    for key in TEXTS:
        if not isinstance(fields[key], str) or not fields[key].strip():
            raise ValueError(f"{key}: expected a non-empty string")
        values[key] = fields[key]
    for key, default in OPTIONAL.items():
        value = fields.get(key, default)
        if not isinstance(value, str):
            raise ValueError(f"{key}: expected a string")
        values[key] = value
    for key in NUMBERS:
        values[key] = _number(key, fields[key])
    for key, length in LISTS.items():
        values[key] = _numbers(key, fields[key], length)

    for name in RESPONSES:
        values[f"{name}_table"] = _rows(f"{name}_table", fields[f"{name}_table"])
        width = len(values[f"{name}_table"][0])
        if width < model_response.ENTRIES or width & (width - 1):
            raise ValueError(f"{name}_table: rows of {width}, not 2^L with L at least "
                             f"{model_response.HISTORY}")
        for part in ("pre", "post"):
            values[f"{name}_{part}"] = _rows(f"{name}_{part}", fields[f"{name}_{part}"])
    if any(b < a for a, b in zip(values["window"], values["window"][1:])):
        raise ValueError("window: the points must not fall")

    pairs = fields["term_ohms"]
    if not isinstance(pairs, (list, tuple)) or len(pairs) != TRIM_CODES:
        raise ValueError(f"term_ohms: expected {TRIM_CODES} pairs")
    values["term_ohms"] = tuple(_numbers(f"term_ohms[{k}]", pair, 2)
                                for k, pair in enumerate(pairs))

    for key in POSITIVE:
        if values[key] <= 0:
            raise ValueError(f"{key}: must be positive, not {values[key]}")
    for key in NOT_NEGATIVE:
        if values[key] < 0:
            raise ValueError(f"{key}: must not be negative, not {values[key]}")
    for k, (p, n) in enumerate(values["term_ohms"]):
        if p <= 0 or n <= 0:
            raise ValueError(f"term_ohms[{k}]: resistances must be positive")
    return Params(**values)


def response(params, sampled=True):
    """The response the samplers read (sampled, averaged by the window) or the waveform at the
    DEMUX input, as a model.response.Response."""
    name = "response" if sampled else "waveform"
    return model_response.Response(params.ui, params.response_reference,
                                   getattr(params, f"{name}_table"),
                                   getattr(params, f"{name}_pre"),
                                   getattr(params, f"{name}_post"))


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"parameter file {path} missing")
    try:
        fields = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise ValueError(f"parameter file {path} is not JSON ({exc})") from None
    return check(fields)


def save(params, path):
    """One key a line, in the order of the README's table."""
    params = check(as_dict(params))
    fields = as_dict(params)
    lines = [f"  {json.dumps(key)}: {json.dumps(fields[key])}" for key in KEYS]
    pathlib.Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")


def as_dict(params):
    if isinstance(params, Params):
        fields = dataclasses.asdict(params)
        return {key: _plain(value) for key, value in fields.items()}
    return dict(params)


def _plain(value):
    if isinstance(value, tuple):
        return [_plain(item) for item in value]
    return value
