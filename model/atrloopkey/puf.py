"""Additive delay model of the loop, its phase per oscillation and the controller's readout."""

import dataclasses
import json
import math

import numpy as np

from .rates import FLAG

STAGES = 32
COLUMNS = (
    "straight_a_rise", "straight_a_fall", "straight_b_rise", "straight_b_fall",
    "crossed_ab_rise", "crossed_ab_fall", "crossed_ba_rise", "crossed_ba_fall",
)
KEYS = (
    "corner", "temperature_c", "columns", "stage", "return", "launch_offset_ps",
    "skew_gain", "jitter_ps", "dead_zone_ps", "decision_point_ps", "arbiter_edges_ps", "source",
)
MINIMUM_ROWS = 8
MINIMUM_COPIES = 30

# Static noise of the elements: a 2 by 2 covariance (ps^2) of each element's rising and
# falling delay offsets, for the element on each output rail
FLICKER_ELEMENTS = ("switch", "buffer", "parity", "gate")
SIDES = ("a", "b")
# output rail of each column pair, straight_a, straight_b, crossed_ab, crossed_ba
COLUMN_SIDES = (0, 1, 1, 0)
# Input rail of each column pair. The return element's loop gate sits ahead of its parity
# switch, so a return column takes the gate half of the rail that it enters on.
COLUMN_INPUT_SIDES = (0, 1, 0, 1)

# Windows (N_min, N_max) of the product's readouts, chosen on the model bench's sweep. A key
# store enrols in a window at least as strict as the one it reads in, and the controller's
# inputs allow counts of 1 to 7.
ENROLMENT_WINDOW = (4, 4)
READOUT_WINDOW = (4, 4)
N_MIN, N_MAX = READOUT_WINDOW
LARGEST_COUNT = 7

# Skew gain per pass of each sign-off corner, the model bench's figure in the CI sign-off run of
# 1da5a63, for benches that predict a transistor case without running the gain deck
CORNER_SKEW_GAIN = {"tt": 1.0028, "ss_cold": 0.9828, "ff_hot": 1.0174}

# rows of route_delays: route A rising and falling, then route B
ROUTES = ("a_rise", "a_fall", "b_rise", "b_fall")


class ParameterError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite: {value}")
    return float(value)


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a positive integer, not {value!r}")
    return int(value)


def _samples(name, values, width=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a table of numbers") from None
    shape = "a list" if width is None else f"rows of {width}"
    if array.ndim != (1 if width is None else 2) or (width is not None and array.shape[1] != width):
        raise ParameterError(f"{name} has shape {array.shape}, not {shape}")
    if array.shape[0] < MINIMUM_ROWS:
        raise ParameterError(f"{name} has {array.shape[0]} Monte Carlo samples, fewer than {MINIMUM_ROWS}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds NaN or an infinite value")
    return array


def _edges(values):
    """The arbiter copies' (lower, upper) edges, refused unless at least MINIMUM_COPIES valid rows."""
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError("arbiter_edges_ps is not a table of numbers") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise ParameterError(f"arbiter_edges_ps has shape {table.shape}, not rows of lower and upper edge")
    if table.shape[0] < MINIMUM_COPIES:
        raise ParameterError(f"arbiter_edges_ps has {table.shape[0]} arbiter copies, fewer than {MINIMUM_COPIES}")
    if not np.all(np.isfinite(table)):
        raise ParameterError("arbiter_edges_ps holds NaN or an infinite value")
    swapped = np.flatnonzero(table[:, 0] > table[:, 1])
    if swapped.size:
        raise ParameterError(f"arbiter_edges_ps copy {swapped[0]} has its lower edge above its upper edge")
    return table


@dataclasses.dataclass
class Parameters:
    """One corner and temperature: Monte Carlo samples of the elements, gain, jitter and arbiter.

    dead_zone_ps and decision_point_ps are the nominal arbiter's. arbiter_edges_ps holds the
    lower and upper edge of every mismatch copy in phi, from which the instances draw theirs.
    """

    corner: str
    temperature_c: float
    stage: np.ndarray
    ret: np.ndarray
    launch_offset_ps: np.ndarray
    skew_gain: float
    jitter_ps: float
    dead_zone_ps: float
    decision_point_ps: float
    arbiter_edges_ps: np.ndarray
    source: str = ""
    flicker_ps: dict = None

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError(f"corner must be a name, not {self.corner!r}")
        if not isinstance(self.source, str):
            raise ParameterError("source must be text")
        self.temperature_c = _number("temperature_c", self.temperature_c)

        self.stage = _samples("stage", self.stage, len(COLUMNS))
        self.ret = _samples("return", self.ret, len(COLUMNS))
        for name, table in (("stage", self.stage), ("return", self.ret)):
            if np.any(table <= 0):
                raise ParameterError(f"{name} holds a delay that is not positive: {table[table <= 0][0]:g} ps")
        self.launch_offset_ps = _samples("launch_offset_ps", self.launch_offset_ps)

        for name in ("skew_gain", "jitter_ps", "dead_zone_ps", "decision_point_ps"):
            setattr(self, name, _number(name, getattr(self, name)))
        if self.skew_gain <= 0:
            raise ParameterError(f"skew_gain must be positive, not {self.skew_gain:g}")
        for name in ("jitter_ps", "dead_zone_ps"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} is negative: {getattr(self, name):g}")
        self.arbiter_edges_ps = _edges(self.arbiter_edges_ps)
        if self.flicker_ps is not None:
            self.flicker_ps = _flicker(self.flicker_ps)


def _flicker(data):
    """Covariances of the static offsets, refused unless every element and rail has a valid one."""
    if not isinstance(data, dict) or set(data) != set(FLICKER_ELEMENTS):
        raise ParameterError(f"flicker_ps must hold exactly {', '.join(FLICKER_ELEMENTS)}")
    result = {}
    for element in FLICKER_ELEMENTS:
        sides = data[element]
        if not isinstance(sides, dict) or set(sides) != set(SIDES):
            raise ParameterError(f"flicker_ps {element} must hold rails a and b")
        result[element] = {}
        for side in SIDES:
            try:
                matrix = np.asarray(sides[side], dtype=float)
            except (TypeError, ValueError):
                raise ParameterError(f"flicker_ps {element} {side} is not a table of numbers") from None
            if matrix.shape != (2, 2) or not np.all(np.isfinite(matrix)):
                raise ParameterError(f"flicker_ps {element} {side} is not a finite 2 by 2 covariance")
            if not np.allclose(matrix, matrix.T) or np.linalg.eigvalsh(matrix).min() < -1e-12 * max(1.0, matrix.max()):
                raise ParameterError(f"flicker_ps {element} {side} is not a covariance")
            result[element][side] = matrix
    return result


def parameters_from(data, where="parameters"):
    """Parameters from the decoded JSON object of a parameter file."""
    if not isinstance(data, dict):
        raise ParameterError(f"{where} is not a JSON object")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise ParameterError(f"{where} is missing {', '.join(missing)}")
    if not isinstance(data["columns"], list) or data["columns"] != list(COLUMNS):
        raise ParameterError(f"{where} has columns {data['columns']!r}, not {list(COLUMNS)!r}")
    try:
        return Parameters(
            corner=data["corner"], temperature_c=data["temperature_c"],
            stage=data["stage"], ret=data["return"], launch_offset_ps=data["launch_offset_ps"],
            skew_gain=data["skew_gain"], jitter_ps=data["jitter_ps"], dead_zone_ps=data["dead_zone_ps"],
            decision_point_ps=data["decision_point_ps"], arbiter_edges_ps=data["arbiter_edges_ps"],
            source=data["source"], flicker_ps=data.get("flicker_ps"))
    except ParameterError as error:
        raise ParameterError(f"{where}: {error}") from None


def load_parameters(path):
    try:
        with open(path) as stream:
            data = json.load(stream)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return parameters_from(data, str(path))


# Routes

def challenge_bits(challenge):
    """Challenge as 0 and 1 ints, c0 first on the last axis, refused unless 32 bits."""
    bits = np.asarray(challenge)
    if bits.ndim == 0 or bits.shape[-1] != STAGES:
        raise ValueError(f"a challenge has {STAGES} bits, not shape {bits.shape}")
    if bits.dtype.kind not in "biuf" or not np.isin(bits, (0, 1)).all():
        raise ValueError("a challenge bit is neither 0 nor 1")
    return bits.astype(np.int64)


def word_bits(words):
    """Bits of 32-bit challenge words, bit 0 (c0) first."""
    words = np.asarray(words, dtype=np.uint64)
    return ((words[..., None] >> np.arange(STAGES, dtype=np.uint64)) & 1).astype(np.int64)


def route_weights(challenge):
    """One-hot weights (..., 4, 33, 8) that pick each route's rising and falling elements.

    Element 32 is the return element. Rows follow ROUTES. With rail a as 0 and b as 1, the
    rising column of an element entered on rail r is 2 r straight and 4 + 2 r crossed.
    """
    bits = challenge_bits(challenge)
    parity = np.bitwise_xor.reduce(bits, axis=-1)[..., None]

    # rail entering each stage, where route A starts on b at odd parity
    crossings = (np.cumsum(bits, axis=-1) - bits) % 2
    rail_a = (parity + crossings) % 2
    rail_b = 1 - rail_a
    columns_a = np.concatenate([2 * rail_a + 4 * bits, 4 * parity], axis=-1)
    columns_b = np.concatenate([2 * rail_b + 4 * bits, 2 + 4 * parity], axis=-1)

    # falling columns follow the rising ones
    columns = np.stack([columns_a, columns_a + 1, columns_b, columns_b + 1], axis=-2)
    return (columns[..., None] == np.arange(len(COLUMNS))).astype(float)


def route_delays(stage, ret, challenge):
    """Sums (dA_rise, dA_fall, dB_rise, dB_fall) in ps over the 32 stages and the return element.

    stage is (..., 32, 8), ret (..., 8) and challenge (..., 32), broadcast over the leading axes.
    """
    stage = np.asarray(stage, dtype=float)
    ret = np.asarray(ret, dtype=float)
    if stage.shape[-2:] != (STAGES, len(COLUMNS)) or ret.shape[-1:] != (len(COLUMNS),):
        raise ValueError(f"stage must be (..., {STAGES}, 8) and ret (..., 8), not {stage.shape} and {ret.shape}")
    weights = route_weights(challenge)
    delays = (weights[..., :STAGES, :] * stage[..., None, :, :]).sum(axis=(-2, -1))
    delays = delays + (weights[..., STAGES, :] * ret[..., None, :]).sum(axis=-1)
    return tuple(delays[..., row][()] for row in range(len(ROUTES)))


def dosc(stage, ret, challenge):
    a_rise, a_fall, b_rise, b_fall = route_delays(stage, ret, challenge)
    return (a_rise - b_rise) + (a_fall - b_fall)


def dosc_table(stage, ret, challenges):
    """dosc (instances, challenges) of every instance under every challenge, by one matrix product."""
    stage = np.asarray(stage, dtype=float)
    ret = np.asarray(ret, dtype=float)
    elements = np.concatenate([stage.reshape(len(stage), -1), ret], axis=1)
    weights = route_weights(challenges)
    signs = np.array([1.0, 1.0, -1.0, -1.0])
    step = np.einsum("r,crek->cek", signs, weights).reshape(len(weights), -1)
    return elements @ step.T


# Phase and noise

def phase(n, s, dosc, g):
    """phi(n) in ps, rising arrival at outa minus that at outb after 2 n passes.

    The series (1 - g^2n) / (1 - g) goes through expm1 so that it holds near g = 1, and
    g = 1 itself takes the limit s + n dosc exactly.
    """
    n, s, dosc, g = (np.asarray(value, dtype=float) for value in (n, s, dosc, g))
    if np.any(g <= 0):
        raise ValueError("the skew gain must be positive")
    passes = 2 * n
    log_gain = np.log(g)
    with np.errstate(divide="ignore", invalid="ignore"):
        series = np.expm1(passes * log_gain) / np.expm1(log_gain)
    return np.where(g == 1, s + n * dosc, g**passes * s + dosc / 2 * series)


def launch_offset(phase1, dosc, g):
    """s for which phi(1) = phase1, from g^2 s + (dosc / 2) (1 + g) = phase1."""
    phase1, dosc, g = (np.asarray(value, dtype=float) for value in (phase1, dosc, g))
    if np.any(g <= 0):
        raise ValueError("the skew gain must be positive")
    return (phase1 - dosc / 2 * (1 + g)) / g**2


def loop_dosc(s, dosc, g):
    """The dosc that the loop reads from its first two falling arrivals, F2 - F1.

    With half of dosc in each pass, F1 = g s + dosc / 2 and F2 = g^2 F1 + (1 + g) dosc / 2,
    so the reading is g (g^2 - 1) s + g (1 + g) dosc / 2, which is dosc at g = 1.
    """
    s, dosc, g = (np.asarray(value, dtype=float) for value in (s, dosc, g))
    return g * (g * g - 1) * s + g * (1 + g) * dosc / 2


def crossing_oscillation(s, dosc, lower, upper, g=1.0):
    """Oscillation (continuous) at which phi(n) leaves the dead zone, 0 when s lies outside.

    phi(n) = phi_inf + g^2n (s - phi_inf) with phi_inf = dosc / (2 (1 - g)), and s + n dosc at
    g = 1. A phase whose limit stays inside never leaves (inf).
    """
    s, dosc = np.broadcast_arrays(np.asarray(s, dtype=float), np.asarray(dosc, dtype=float))
    inside = (s > lower) & (s < upper)
    with np.errstate(divide="ignore", invalid="ignore"):
        if g == 1.0:
            edge = np.where(dosc > 0, upper, lower)
            n = np.where(dosc != 0, (edge - s) / dosc, np.inf)
        else:
            # below unit gain the phase runs from s towards its limit, above it away from it
            limit = dosc / (2 * (1 - g))
            edge = np.where((limit - s) * (1 - g) > 0, upper, lower)
            ratio = (edge - limit) / (s - limit)
            n = np.log(ratio) / (2 * np.log(g))
            n = np.where((ratio > 0) & np.isfinite(n) & (n > 0), n, np.inf)
    return np.where(inside, n, 0.0)


def walk(shape, n_max, jitter, g, rng):
    """Jitter of the path difference at oscillations 1 to n_max, shape (*shape, n_max).

    Each pass adds N(0, jitter), which the gain carries through every later pass. Two passes
    are drawn as one step of sigma jitter sqrt(1 + g^2), which the gain carries as g^2.
    """
    step = jitter * math.sqrt(1 + g * g)
    draws = rng.standard_normal((*shape, n_max)) * step
    noise = np.empty_like(draws)
    total = np.zeros(shape)
    for index in range(n_max):
        total = g * g * total + draws[..., index]
        noise[..., index] = total
    return noise


# Controller

def decide(phases, lower, upper, n_min=N_MIN, n_max=N_MAX):
    """Outcome (0, 1 or FLAG) and oscillation n of the read, from phases[..., k] = phi(k + 1).

    phi below lower reads 1 (outa leads), above upper reads 0, and between them nothing.
    The first read from n_min on decides. puf_ctrl tests for a decision before it tests for
    N_max, so a read at exactly n_max still decides, and only a readout with no read up to
    n_max is flagged (n = n_max).
    """
    phases = np.asarray(phases, dtype=float)
    lower = np.asarray(lower, dtype=float)[..., None]
    upper = np.asarray(upper, dtype=float)[..., None]
    if not 1 <= n_min <= n_max:
        raise ValueError(f"need 1 <= n_min <= n_max, not {n_min} and {n_max}")
    if phases.ndim == 0 or phases.shape[-1] < n_max:
        raise ValueError(f"phases must reach oscillation {n_max}")
    if np.isnan(phases).any() or np.isnan(lower).any() or np.isnan(upper).any():
        raise ValueError("phases or edges hold NaN")
    if np.any(lower > upper):
        raise ValueError("a lower edge lies above its upper edge")

    window = phases[..., n_min - 1:n_max]
    one = window < lower
    read = one | (window > upper)
    decided = read.any(axis=-1)
    first = read.argmax(axis=-1)

    response = np.take_along_axis(one, first[..., None], axis=-1)[..., 0].astype(np.int8)
    outcome = np.where(decided, response, np.int8(FLAG)).astype(np.int8)
    n = np.where(decided, first + n_min, n_max)
    return outcome, n


def passes_to_decision(n):
    """Passes from launch to the read at oscillation n. The loop is cut within one more pass."""
    return 2 * np.asarray(n) + 1


# Instances and population

@dataclasses.dataclass
class Instances:
    stage: np.ndarray              # (count, 32, 8) ps
    ret: np.ndarray                # (count, 8) ps
    launch_offset_ps: np.ndarray   # (count,)
    lower_ps: np.ndarray           # (count,) dead-zone edges in phi
    upper_ps: np.ndarray           # (count,)

    def __len__(self):
        return len(self.launch_offset_ps)


def _normal(samples, size, rng):
    samples = np.asarray(samples, dtype=float)
    covariance = np.atleast_2d(np.cov(samples, rowvar=False))
    return rng.multivariate_normal(samples.mean(axis=0), covariance, size=size)


def _edge_draws(parameters, normals):
    """Lower and upper edges from pairs of standard normals (z1, z2), with the copies' joint law.

    lower = m_l + sigma_l z1 and upper = m_u + sigma_u (rho z1 + sqrt(1 - rho^2) z2).
    """
    copies = parameters.arbiter_edges_ps
    mean = copies.mean(axis=0)
    sigma = copies.std(axis=0, ddof=1)
    rho = float(np.corrcoef(copies, rowvar=False)[0, 1]) if np.all(sigma > 0) else 0.0
    lower = mean[0] + sigma[0] * normals[:, 0]
    upper = mean[1] + sigma[1] * (rho * normals[:, 0] + math.sqrt(max(0.0, 1 - rho * rho)) * normals[:, 1])

    # Edges drawn the wrong way round are refused, since no copy has them and the normal law
    # does not hold there.
    swapped = np.flatnonzero(lower > upper)
    if swapped.size:
        raise ParameterError(f"{parameters.corner} at {parameters.temperature_c:g} C: instance {swapped[0]} draws its "
                             f"lower edge {lower[swapped[0]]:.3f} ps above its upper edge {upper[swapped[0]]:.3f} ps")
    return lower, upper


def _draw(files, count, rng):
    """Instances for each file, drawn jointly so that Monte Carlo row k is one instance in all."""
    count = _positive("the instance count", count)
    rng = np.random.default_rng(rng)
    for name in ("stage", "ret", "launch_offset_ps"):
        rows = {len(getattr(parameters, name)) for parameters in files}
        if len(rows) > 1:
            raise ParameterError(f"{name} has {sorted(rows)} rows in the files, so its rows cannot pair")

    width = len(COLUMNS)
    stage = _normal(np.hstack([p.stage for p in files]), (count, STAGES), rng)
    ret = _normal(np.hstack([p.ret for p in files]), count, rng)
    offset = _normal(np.column_stack([p.launch_offset_ps for p in files]), count, rng)
    arbiter = rng.standard_normal((count, 2))

    drawn = []
    for index, parameters in enumerate(files):
        lower, upper = _edge_draws(parameters, arbiter)
        drawn.append(Instances(
            stage=stage[..., index * width:(index + 1) * width],
            ret=ret[:, index * width:(index + 1) * width],
            launch_offset_ps=offset[:, index], lower_ps=lower, upper_ps=upper))
    return drawn


def draw_instances(parameters, count, rng):
    """Mismatch instances of one parameter file.

    Every stage and the return element are drawn from a multivariate normal with the mean and
    covariance of their Monte Carlo rows, so the eight delays of an element keep their
    correlation, and stages are independent. s is drawn from N(mean, sigma) of the launch
    offset samples, and the two dead-zone edges from a bivariate normal with the mean and
    covariance of the arbiter copies' edges.
    """
    return _draw([parameters], count, rng)[0]


def draw_pair(cold, hot, count, rng):
    """The same instances at two temperatures, (cold instances, hot instances).

    The columns of the two files are stacked and drawn from one multivariate normal, so that
    each instance keeps its mismatch and its correlation across temperature. The dead-zone
    edges take one pair of normal draws per instance for both files. The arbiter copies run at
    the corner only, so both files carry the same copies and an instance keeps its edges.
    """
    return tuple(_draw([cold, hot], count, rng))


def _streams(seed):
    return [np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(3)]


def draw_challenges(count, rng):
    """Uniform random 32-bit challenges as bits, (count, 32)."""
    return word_bits(rng.integers(0, 2**32, size=count, dtype=np.uint64))


def clean_phases(parameters, instances, challenges, n_max=N_MAX, offsets=None):
    """Noise-free phi(1) to phi(n_max), (instances, challenges, n_max), with static offsets if given."""
    stage, ret = instances.stage, instances.ret
    if offsets is not None:
        stage, ret = stage + offsets[0], ret + offsets[1]
    steps = dosc_table(stage, ret, challenges)
    oscillations = np.arange(1, n_max + 1)
    return phase(oscillations, instances.launch_offset_ps[:, None, None], steps[..., None], parameters.skew_gain)


def dead_zones(parameters, instances):
    """Lower and upper edge of each instance's dead zone, ps, as drawn from the parameters' copies."""
    return instances.lower_ps, instances.upper_ps


def references(parameters, instances, challenges, n_min=N_MIN, n_max=N_MAX):
    """Noise-free outcome of every instance under every challenge."""
    lower, upper = dead_zones(parameters, instances)
    phases = clean_phases(parameters, instances, challenges, n_max)
    return decide(phases, lower[:, None], upper[:, None], n_min, n_max)[0]


def population(parameters, instances=256, challenges=256, draws=8, seed=1, n_min=N_MIN, n_max=N_MAX):
    """References (instances, challenges) and noisy readouts (instances, challenges, draws).

    instances is a count, or Instances already drawn (for example one half of draw_pair).
    Challenges, instances and noise come from separate streams of the seed, so a given seed
    gives the same challenges whatever the instances.
    """
    challenge_stream, instance_stream, noise_stream = _streams(seed)
    bits = draw_challenges(_positive("challenges", challenges), challenge_stream)
    if not isinstance(instances, Instances):
        instances = draw_instances(parameters, _positive("instances", instances), instance_stream)
    draws = _positive("draws", draws)

    settled = references(parameters, instances, bits, n_min, n_max)
    readouts = noisy_readouts(parameters, instances, bits, 1, draws, noise_stream, False, n_min, n_max)[0]
    return settled, readouts[:, :, 0]


def pair_references(cold, hot, instances=256, challenges=256, seed=1, n_min=N_MIN, n_max=N_MAX):
    """Noise-free references of the same instances and challenges at two temperatures."""
    challenge_stream, instance_stream, _ = _streams(seed)
    bits = draw_challenges(_positive("challenges", challenges), challenge_stream)
    cold_instances, hot_instances = draw_pair(cold, hot, _positive("instances", instances), instance_stream)
    return (references(cold, cold_instances, bits, n_min, n_max),
            references(hot, hot_instances, bits, n_min, n_max))


def pair_sides(cold, hot, instances=256, challenges=256, seed=1, n=N_MAX):
    """Whether the noise-free phi(n) lies below each instance's decision point, the midpoint of
    its dead zone, at two temperatures, for the instances and challenges of pair_references."""
    challenge_stream, instance_stream, _ = _streams(seed)
    bits = draw_challenges(_positive("challenges", challenges), challenge_stream)
    drawn = draw_pair(cold, hot, _positive("instances", instances), instance_stream)

    def below(parameters, each):
        lower, upper = dead_zones(parameters, each)
        return clean_phases(parameters, each, bits, n)[..., n - 1] < ((lower + upper) / 2)[:, None]

    return below(cold, drawn[0]), below(hot, drawn[1])


# Static noise and a key store's readouts

def _pairs(covariance, shape, rng):
    """Rising and falling offsets (..., 2) drawn with one element's 2 by 2 covariance."""
    values, vectors = np.linalg.eigh(covariance)
    root = vectors * np.sqrt(np.clip(values, 0, None))
    return rng.standard_normal((*shape, 2)) @ root.T


def flicker_offsets(flicker, count, rng):
    """Static delay offsets (count, 32, 8) of the stages and (count, 8) of the return element.

    Each of a stage's four switch paths and two buffers, and each of the return element's two
    loop-gate halves and four parity paths, gets its own draw. A stage column is the switch
    path plus the buffer of the rail that it drives, and a return column the gate half of the
    rail that it enters on plus the parity path.
    """
    flicker = _flicker(flicker)
    def element(name, stages, drive_sides):
        switch = np.stack([_pairs(flicker["switch" if name == "buffer" else "parity"][SIDES[side]],
                                  (count, *stages), rng) for side in COLUMN_SIDES], axis=-2)
        drive = np.stack([_pairs(flicker[name][side], (count, *stages), rng) for side in SIDES], axis=-2)
        return (switch + drive[..., list(drive_sides), :]).reshape(*switch.shape[:-2], len(COLUMNS))

    return element("buffer", (STAGES,), COLUMN_SIDES), element("gate", (), COLUMN_INPUT_SIDES)


def static_sigma(flicker, challenge):
    """sigma (ps) of the static part of dosc under one challenge, from the covariances alone."""
    flicker = _flicker(flicker)
    stage_cov = np.zeros((STAGES, len(COLUMNS), len(COLUMNS)))
    ret_cov = np.zeros((len(COLUMNS), len(COLUMNS)))
    for path, side in enumerate(COLUMN_SIDES):
        pair = slice(2 * path, 2 * path + 2)
        stage_cov[:, pair, pair] = flicker["switch"][SIDES[side]] + flicker["buffer"][SIDES[side]]
        ret_cov[pair, pair] = flicker["parity"][SIDES[side]] + flicker["gate"][SIDES[COLUMN_INPUT_SIDES[path]]]
    # paths sharing a buffer or gate half share its offset
    for first in range(4):
        for second in range(4):
            if first != second and COLUMN_SIDES[first] == COLUMN_SIDES[second]:
                side = SIDES[COLUMN_SIDES[first]]
                stage_cov[:, 2 * first:2 * first + 2, 2 * second:2 * second + 2] = flicker["buffer"][side]
            if first != second and COLUMN_INPUT_SIDES[first] == COLUMN_INPUT_SIDES[second]:
                side = SIDES[COLUMN_INPUT_SIDES[first]]
                ret_cov[2 * first:2 * first + 2, 2 * second:2 * second + 2] = flicker["gate"][side]
    weights = route_weights(challenge)
    signs = np.array([1.0, 1.0, -1.0, -1.0])
    step = np.einsum("r,rek->ek", signs, weights)
    variance = np.einsum("ek,ekl,el->", step[:STAGES], stage_cov, step[:STAGES])
    variance += step[STAGES] @ ret_cov @ step[STAGES]
    return float(np.sqrt(variance))


def state_phases(parameters, instances, challenges, n_max, rng, flicker=True):
    """Noise-free phases (instances, challenges, n_max) of one static state, whose offsets are drawn
    once for every element of an instance, or none without flicker."""
    offsets = None
    if flicker:
        if parameters.flicker_ps is None:
            raise ParameterError(f"{parameters.corner} has no flicker_ps for its static noise")
        offsets = flicker_offsets(parameters.flicker_ps, len(instances), rng)
    return clean_phases(parameters, instances, challenges, n_max, offsets)


def noisy_readouts(parameters, instances, challenges, states, draws, rng, flicker=True, n_min=N_MIN, n_max=N_MAX):
    """Outcomes (instances, challenges, states, draws) and their mean oscillation of the read.

    Every state draws the elements' static offsets once and every draw adds its own white noise.

    The bits of one key are read within a fraction of a millisecond, so every challenge of an
    instance shares the state's static offsets.
    """
    lower, upper = dead_zones(parameters, instances)
    result = np.empty((len(instances), len(challenges), states, draws), dtype=np.int8)
    oscillations = 0.0
    for state in range(states):
        clean = state_phases(parameters, instances, challenges, n_max, rng, flicker)

        # in blocks of instances to bound the memory of the noise draws
        block = 32
        for start in range(0, len(instances), block):
            part = slice(start, start + block)
            noise = walk((len(clean[part]), len(challenges), draws), n_max, parameters.jitter_ps,
                         parameters.skew_gain, rng)
            result[part, :, state], read = decide(clean[part][:, :, None, :] + noise, lower[part, None, None],
                                                  upper[part, None, None], n_min, n_max)
            oscillations += float(read.sum())
    return result, oscillations / result.size


def key_store(enrolment, readout, instances, challenges, states, draws, seed, flicker=True,
              enrolment_window=ENROLMENT_WINDOW, readout_window=READOUT_WINDOW):
    """One noisy enrolment (instances, challenges), later readouts (instances, challenges, states, draws)
    and the readouts' mean oscillation of the read.

    instances is a count, or a pair (enrolment instances, readout instances) of the same mismatch,
    for example from draw_pair. Each window is (N_min, N_max). Challenges, instances, enrolment
    noise and readout noise come from separate streams of the seed.
    """
    streams = [np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(4)]
    bits = challenges if np.ndim(challenges) == 2 else draw_challenges(_positive("challenges", challenges),
                                                                        streams[0])
    if isinstance(instances, tuple):
        enrolled_instances, read_instances = instances
    else:
        enrolled_instances = read_instances = draw_instances(readout, _positive("instances", instances), streams[1])
    enrolled = noisy_readouts(enrolment, enrolled_instances, bits, 1, 1, streams[2], flicker,
                              *enrolment_window)[0][..., 0, 0]
    readouts, oscillation = noisy_readouts(readout, read_instances, bits, _positive("states", states),
                                           _positive("draws", draws), streams[3], flicker, *readout_window)
    return enrolled, readouts, oscillation
