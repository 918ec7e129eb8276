"""Register table and controller constants, shared by the RTL, the model and the benches."""

REFERENCE_HZ = 250e6
DIVISORS = tuple(range(16, 25))
PUMP_LSB_A = 2.5e-6

# PUMP TABLE
# one code for every corner, as the chip has one table; icp x R x Kv / N is flat in N
# because Kv/f is, so one code serves every N. Code 18 (45 uA) centres the model's bandwidth
# between the slow corner's lowest and the fast corner's highest over N
PUMP_CODES = {divisor: 18 for divisor in DIVISORS}


def program(divisor):
    """Divider program (M, A) for N = 4M + A."""
    if divisor not in DIVISORS:
        raise ValueError(f"N = {divisor} is outside 16 to 24")
    return divisor // 4, divisor % 4


# CONTROLLER
# the RTL's constants; the model's copy of the controller reads the same ones
SEARCH_EDGES = 32  # K, divider edges a search decision counts
# the first four decisions count ten edges, which puts cold lock near 1 us; with the nearest-band
# decision at 32 each search ended on the band of a search with every decision at 32 edges at tt,
# ss and ff, with the load latency moved by -3 to +1 ring cycles (model, blocks of the model bench)
SEARCH_COARSE_DECISIONS = 4
SEARCH_COARSE_EDGES = 10
# the nearest-band decision counts 16: at 32 the worst cold lock at ss read 1.004 us (N = 23, a
# target midway between bands 4 and 5; model bench on the cells with power-down); at 16 its bias
# doubles to about 0.6%, one N a corner ends on the other of its two nearest bands (model bench
# figure search_coarse_changes), and the search's worst frequency error stays 1.56, 1.14 and 1.20%
# at ss, tt and ff against 2.5% (blocks of the model bench at tt, ss and ff, offline); the search
# takes 4 x 12 + 2 x 34 + 18 = 134 periods (0.54 us) against 238
SEARCH_NEAREST_EDGES = 16
LOCK_WINDOW_CYCLES = 64  # window that counts lock time for RETRY_CLEAR_WINDOWS
LOSS_COUNT = 2  # move of the edge count from its value at lock that drops locked
RETRIES = 2  # neighbour bands tried before cal_fail
PRESET_CYCLES = 5  # 20 ns filter preset at an N change
# 100 ns: the ring's starve node settles within 1 mV 79 ns after the supply ramp at ss, the
# slowest corner (start-up run of the model bench), so 21 ns of margin
BIAS_WAIT_CYCLES = 25
REBASE_CYCLES = 2  # from release to the first count, past the synchroniser
RETRY_CLEAR_WINDOWS = 64  # windows of lock that forgive earlier retries
DEFAULT_DIVISOR = 16
RESET_BAND = 32

# LOCK WINDOW AND WATCHDOGS
# W and the window's reading at lock over the pump bench's ten mismatch seeds, mean and standard
# deviation, at each corner (ps): pump bench at 895644b, schematic; W is the narrower side. The
# model runs the lock rule with the reading four standard deviations off either way;
# lock_window_wide reads 2 W. At the ss, -40 C crossing: W 89.0, mean -3.71, sigma 15.01
WINDOW_BY_CORNER = {
    "tt": {"width_ps": 76.7, "mean_ps": -3.58, "sigma_ps": 11.63},
    "ss": {"width_ps": 108.8, "mean_ps": -4.21, "sigma_ps": 16.31},
    "ff": {"width_ps": 54.8, "mean_ps": -4.23, "sigma_ps": 9.50},
}
WINDOW_PS = WINDOW_BY_CORNER["tt"]["width_ps"]
WINDOW_WIDEST_PS = max(entry["width_ps"] for entry in WINDOW_BY_CORNER.values())
WINDOW_SIGMA_PS = max(entry["sigma_ps"] for entry in WINDOW_BY_CORNER.values())
# R, consecutive in-window cycles with no slip for locked: a 0.3% error moves the phase 12 ps a
# cycle, so it crosses 2 W in 2 x 108.8 / 12 = 18 cycles at the widest W (ss) and never stays R;
# 24 holds up to W = 144 ps, and costs 96 ns
LOCK_IN_CYCLES = 24
# D, consecutive cycles outside 2 W that drop locked: a die 4 sigma off reads 42 to 70 ps, over
# 60 ps inside 2 W at every corner, while a loop 0.3% off leaves 2 W within 18 cycles
LOCK_OUT_CYCLES = 4
# release to locked, else the capture timeout: locked comes 108 to 308 ns after release in the
# logic bench (428e559, tables of e7a5aa2), so 1.02 us leaves three times; a ring pinned 0.4% or
# more off moves the count within it, which gives the neighbour's side
LOCK_CAPTURE_CYCLES = 256
REFERENCE_STILL_EDGES = 4  # divider edges with no change of the reference count
# reference cycles with no divider edge: twice the longest gap while armed, the release's reload
# on band 63 at N = 24 at ss (10.7 ns, 4 still cycles through the synchroniser in the logic bench)
FEEDBACK_STILL_CYCLES = 8

# MODES
# post[1:0] codes of the post-divider; 3 is read as 2
POST_RATIOS = {0: 1, 1: 2, 2: 4, 3: 4}
# reference edges from raising hold to the first change of band, pump code, M, A or preset:
# the post-divider's enables turn off within two periods of its slowest output (1 GHz at /4,
# 2 ns), and held crosses back through two reference flops
HOLD_LATENCY_CYCLES = 3
# a ring that has stopped never turns its enables off, so the controller goes on after this
# many reference cycles without held; a stopped ring makes no edge to shorten
HOLD_TIMEOUT_CYCLES = 8
# reference cycles from pd low to the band load, 100 ns: the starve node settles 61.9, 82.0 and
# 44.9 ns after pd falls at tt, ss and ff (bias wake deck on the cells of d2540e6, schematic), so
# 18 ns of margin at ss
WAKE_WAIT_CYCLES = 25
