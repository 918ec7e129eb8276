import argparse
import sys
from pathlib import Path

from lomswallowpll import registers

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "pll_controller_pkg.sv"
CONSTANTS = ("SEARCH_EDGES", "SEARCH_COARSE_DECISIONS", "SEARCH_COARSE_EDGES", "SEARCH_NEAREST_EDGES", "LOCK_WINDOW_CYCLES", "LOSS_COUNT",
             "RETRIES", "PRESET_CYCLES", "BIAS_WAIT_CYCLES", "REBASE_CYCLES", "RETRY_CLEAR_WINDOWS", "DEFAULT_DIVISOR",
             "RESET_BAND", "LOCK_IN_CYCLES", "LOCK_OUT_CYCLES", "LOCK_CAPTURE_CYCLES", "REFERENCE_STILL_EDGES",
             "FEEDBACK_STILL_CYCLES", "HOLD_LATENCY_CYCLES", "HOLD_TIMEOUT_CYCLES",
             "WAKE_WAIT_CYCLES")
CODE_BITS = 6


def _check(name, value, limit):
    if not isinstance(value, int) or not 0 <= value < limit:
        raise ValueError(f"{name} = {value!r} does not fit the controller (0 to {limit - 1})")


def text():
    """The package source, from the register table."""
    lines = ["// Generated from lomswallowpll/registers.py by lomswallowpll/logic_package.py; do not edit.",
             "package pll_controller_pkg;", ""]

    # CONSTANTS
    for name in CONSTANTS:
        value = getattr(registers, name)
        _check(name, value, 1 << 16)
        lines.append(f"  localparam int {name} = {value};")
    divisors = registers.DIVISORS
    if list(divisors) != list(range(divisors[0], divisors[-1] + 1)):
        raise ValueError("divisors must be consecutive")
    lines += [f"  localparam int DIVISOR_LOW = {divisors[0]};",
              f"  localparam int DIVISOR_HIGH = {divisors[-1]};",
              f"  localparam int DIVISOR_COUNT = {len(divisors)};", ""]

    # PUMP DEFAULTS
    lines += ["  function automatic logic [5:0] pump_default(input logic [3:0] index);",
              "    case (index)"]
    for index, divisor in enumerate(divisors):
        code = registers.PUMP_CODES[divisor]
        _check(f"PUMP_CODES[{divisor}]", code, 1 << CODE_BITS)
        lines.append(f"      4'd{index}: pump_default = 6'd{code};  // N = {divisor}")
    lines += ["      default: pump_default = 6'd0;", "    endcase", "  endfunction", "", "endpackage", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write or check the controller's constant package")
    parser.add_argument("--check", action="store_true", help="fail if the committed package differs")
    arguments = parser.parse_args(argv)
    wanted = text()
    if arguments.check:
        if not PACKAGE.exists() or PACKAGE.read_text() != wanted:
            print(f"{PACKAGE} differs from the register table; rerun python3 -m lomswallowpll.logic_package",
                  file=sys.stderr)
            return 1
        return 0
    PACKAGE.parent.mkdir(exist_ok=True)
    PACKAGE.write_text(wanted)
    return 0


if __name__ == "__main__":
    sys.exit(main())
