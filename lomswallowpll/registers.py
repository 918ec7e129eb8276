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
LOCK_WINDOW_CYCLES = 64
LOSS_COUNT = 2  # accumulated edge difference that drops locked
RETRIES = 2  # neighbour bands tried before cal_fail
PRESET_CYCLES = 5  # 20 ns filter preset at an N change
# 100 ns: the ring's starve node settles within 1 mV 79 ns after the supply ramp at ss, the
# slowest corner (start-up run of the model bench), so 21 ns of margin
BIAS_WAIT_CYCLES = 25
CAPTURE_CYCLES = 500  # 2 us from release to capture
CAPTURE_WINDOWS = CAPTURE_CYCLES // LOCK_WINDOW_CYCLES  # judged at window ends, so 1.8 us
CAPTURE_QUIET_WINDOWS = 2  # windows with no change that count as capture
# a span this long with no change excludes any error over 1 / 512 (0.2%); a 0.3% error slips
# an edge every 333 cycles
QUIET_WINDOWS = 8
REBASE_CYCLES = 2  # from release to the first window, past the synchroniser
RETRY_CLEAR_WINDOWS = 64  # windows of lock that forgive earlier retries
DEFAULT_DIVISOR = 16
RESET_BAND = 32

# LOCK WINDOW AND WATCHDOGS
# provisional until the window's reading over mismatch seeds is measured at every corner
# W, half width of the detector's lock window at tt (lock_window); lock_window_wide reads 2 W
WINDOW_PS = 60
# R, consecutive in-window cycles for locked: over 2 W / 12 ps for the widest W at any corner,
# so that a 0.3% error (12 ps a cycle) crosses the window first
LOCK_IN_CYCLES = 24
LOCK_OUT_CYCLES = 4  # D, consecutive cycles outside 2 W that drop locked
LOCK_CAPTURE_CYCLES = 256  # release to locked, else the capture timeout
REFERENCE_STILL_EDGES = 4  # divider edges with no change of the reference count
FEEDBACK_STILL_CYCLES = 8  # reference cycles with no divider edge, over the longest reload gap
# the first four decisions count ten edges, which puts cold lock near 1 us; each search ends on
# the band of a search with every decision at 32 edges at tt, ss and ff, with the load latency
# moved by -3 to +1 ring cycles (model, blocks of the model bench)
SEARCH_COARSE_DECISIONS = 4  # first decisions, which count fewer edges
SEARCH_COARSE_EDGES = 10

# W and the window's reading at lock over mismatch seeds, mean and standard deviation, at each
# corner (ps); provisional until the window's runs replace them. The model runs the lock rule with
# the reading four standard deviations off either way
WINDOW_BY_CORNER = {
    "tt": {"width_ps": 60, "mean_ps": 0, "sigma_ps": 12},
    "ss": {"width_ps": 100, "mean_ps": 0, "sigma_ps": 12},
    "ff": {"width_ps": 45, "mean_ps": 0, "sigma_ps": 12},
}
