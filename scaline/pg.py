"""Rail bindings, power-down behaviour and the level shifters' working rails, judged from measured runs."""

from .logic import Expression

RAISE_SHARE = 0.10       # each rail is raised by this share of its nominal voltage
SWEEP_STEP = 2e-3        # V
SWEEP_TOP_SHARE = 1.10   # sweeps run from 0 V to this share of the cell's highest rail
MARGIN = 2.0             # the binding rail moves a level at least this many times more than the next rail
FLOOR = SWEEP_STEP       # and by at least one sweep step
SETTLE_SHARE = 0.10      # a powered output settles within this share of its nominal swing
DELAY_LIMIT = 3.0        # a working rail keeps the delay within this many times its equal-rail value
SCAN_STEP = 0.05         # V a step

POWER_TYPES = {"primary_power", "backup_power", "internal_power", "nwell", "deepnwell"}
GROUND_TYPES = {"primary_ground", "backup_ground", "internal_ground", "pwell", "deeppwell"}


class RailsError(Exception):
    pass


def raised(rails, name):
    """The rails with one raised; a rail at 0 V goes up by the share of the highest rail."""
    top = max(rails.values())
    step = RAISE_SHARE * (rails[name] if rails[name] else top)
    return dict(rails, **{name: rails[name] + step})


def pick(shifts, what, margin=MARGIN, floor=FLOOR):
    """The rail whose raise moves a level most, by `margin` over the next and by at least `floor` volts."""
    if not shifts:
        raise RailsError(f"{what}: no rail to choose from")
    for rail, shift in shifts.items():
        if not isinstance(shift, (int, float)) or shift != shift:
            raise RailsError(f"{what}: the shift for {rail} is {shift!r}, not a number")
    ranked = sorted(shifts.items(), key=lambda item: (-abs(item[1]), item[0]))
    first, largest = ranked[0]
    second = abs(ranked[1][1]) if len(ranked) > 1 else 0.0
    if abs(largest) < floor:
        raise RailsError(f"{what}: undecided, no rail moves it by {floor * 1000:g} mV or more "
                         + _listing(ranked))
    if abs(largest) < margin * second:
        raise RailsError(f"{what}: undecided, {first} moves it less than {margin:g} times as much as "
                         f"{ranked[1][0]} " + _listing(ranked))
    return first


def _listing(ranked):
    return "(" + ", ".join(f"{rail} {1000 * shift:+.1f} mV" for rail, shift in ranked) + ")"


def candidates(card, types):
    return [name for name, pin in card.pg_pins.items() if pin["pg_type"] in types]


# power-down

def settled(volts, level, low, high, share=SETTLE_SHARE):
    """Whether an output stands within `share` of its nominal swing at logic `level`."""
    if volts != volts or high <= low:
        raise RailsError(f"no judgement on an output at {volts} V between {low} and {high} V")
    target = high if level else low
    return abs(volts - target) <= share * (high - low)


def expected_level(card, output, vector, earlier):
    """What the function gives after the case, with a closed latch keeping the earlier level."""
    if card.latch:
        if Expression(card.latch["enable"])(vector):
            return int(vector[card.latch["data_in"]])
        return int(earlier)
    return int(bool(Expression(card.functions[output])(vector)))


def powered_down(cases):
    """A rail powers an output down when any of its cases leaves the output off its level."""
    if not cases:
        raise RailsError("no power-down case was run")
    return any(not case["settled"] for case in cases)


def power_down_function(rails, ground):
    """Liberty's form, as the kit writes it: (!RAIL+...+GROUND)."""
    return "(" + "+".join([f"!{rail}" for rail in rails] + [ground]) + ")"


def terms(function):
    text = function.strip()
    if not (text.startswith("(") and text.endswith(")")):
        raise RailsError(f"power_down_function {function!r} is not in the form (!RAIL+...+GROUND)")
    return sorted(term.strip() for term in text[1:-1].split("+"))


# working rails

def lowest_working(steps):
    """The last passing rail of a scan that starts at equal rails and steps down, and the first that fails."""
    if not steps:
        raise RailsError("the scan has no steps")
    if not steps[0]["pass"]:
        raise RailsError(f"the scan fails at its first step, {steps[0]['volts']:g} V, where the rails are equal")
    for before, step in zip(steps, steps[1:]):
        if before["volts"] <= step["volts"]:
            raise RailsError("the scan's steps do not go down")
        if not step["pass"]:
            return before["volts"], step["volts"]
    raise RailsError(f"no step of the scan fails down to {steps[-1]['volts']:g} V")
