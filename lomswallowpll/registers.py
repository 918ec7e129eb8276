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
# the first decisions choose bits 5 to 3, where a reading biased by the reload latency over 8
# edges (1.1% at N = 16, model bench at tt, e7a5aa2) moves the result by one code at most; seven
# decisions then take 3 x 10 + 4 x 34 = 166 periods (0.66 us) against 238
SEARCH_COARSE_DECISIONS = 3
SEARCH_COARSE_EDGES = 8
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
# provisional until the window's reading over mismatch seeds is measured at every corner
# W, half width of the detector's lock window at tt (lock_window); lock_window_wide reads 2 W
WINDOW_PS = 60
WINDOW_WIDEST_PS = 100  # W at ss, the widest corner, until measured
WINDOW_SIGMA_PS = 12  # spread of the window's reading at lock over mismatch seeds, until measured
# R, consecutive in-window cycles with no slip for locked: a 0.3% error moves the phase 12 ps a
# cycle, so it crosses 2 W in 2 x 100 / 12 = 17 cycles at the widest W and never stays R; 24
# holds up to W = 144 ps, and costs 96 ns
LOCK_IN_CYCLES = 24
# D, consecutive cycles outside 2 W that drop locked: a die 4 sigma off reads 48 ps, over 70 ps
# inside 2 W, while a loop 0.3% off leaves 2 W within 17 cycles
LOCK_OUT_CYCLES = 4
# release to locked, else the capture timeout: locked comes 108 to 308 ns after release in the
# logic bench (428e559, tables of e7a5aa2), so 1.02 us leaves three times; a ring pinned 0.4% or
# more off moves the count within it, which gives the neighbour's side
LOCK_CAPTURE_CYCLES = 256
REFERENCE_STILL_EDGES = 4  # divider edges with no change of the reference count
# reference cycles with no divider edge: twice the longest gap while armed, the release's reload
# on band 63 at N = 24 at ss (10.7 ns, 4 still cycles through the synchroniser in the logic bench)
FEEDBACK_STILL_CYCLES = 8
