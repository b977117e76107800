# =============================================================================
# test_sizes.py            Constructors refuse sizes that are not numbers
# =============================================================================

import inspect
import re

import pytest

from cistern_cells.blocks.bias import Bias
from cistern_cells.blocks.input_array import InputArray
from cistern_cells.blocks.opamp import Opamp
from cistern_cells.blocks.vcm import Vcm
from cistern_cells.blocks.vga import Vga
from cistern_cells.primitives.capacitor import CapArray
from cistern_cells.primitives.guard import GuardRing
from cistern_cells.primitives.mos import Mirror, Pair, Row
from cistern_cells.primitives.resistor import ResistorString
from cistern_cells.primitives.switch import PseudoResistor, SwitchBank

# Arguments that build; a constructor's own defaults fill the rest
MAKERS = {
    "mirror": (Mirror,         {"name": "m", "kind": "n", "w": 2, "l": 1, "fingers": 4}),
    "pair":   (Pair,           {"name": "p", "kind": "p", "w": 2, "l": 1}),
    "row":    (Row,            {"name": "r", "kind": "n", "w": 2, "l": 1,
                                "devices": {"M1": (1, "d", "g", "vss")}}),
    "ring":   (GuardRing,      {"name": "g", "kind": "n", "width": 4, "height": 4}),
    "string": (ResistorString, {"name": "s", "segments": 2, "length": 2}),
    "switch": (SwitchBank,     {"name": "b", "bits": 2, "w": 2, "l": 1}),
    "pseudo": (PseudoResistor, {"name": "f", "w": 1, "l": 4}),
    "cap":    (CapArray,       {"name": "c", "unit": 10, "weights": (1, 2)}),
    "opamp":  (Opamp,          {"name": "amp"}),
    "bias":   (Bias,           {"name": "ref"}),
    "array":  (InputArray,     {"name": "arr"}),
    "vcm":    (Vcm,            {"name": "vcm"}),
}

# (maker, parameter, place inside the parameter, name the message must hold)
REALS = [
    ("mirror", "w",            (),     "w"),
    ("mirror", "l",            (),     "l"),
    ("pair",   "w",            (),     "w"),
    ("pair",   "l",            (),     "l"),
    ("row",    "w",            (),     "w"),
    ("row",    "l",            (),     "l"),
    ("ring",   "width",        (),     "width"),
    ("ring",   "height",       (),     "height"),
    ("string", "length",       (),     "length"),
    ("switch", "w",            (),     "w"),
    ("switch", "l",            (),     "l"),
    ("switch", "inverter_w",   (),     "inverter_w"),
    ("switch", "inverter_l",   (),     "inverter_l"),
    ("pseudo", "w",            (),     "w"),
    ("pseudo", "l",            (),     "l"),
    ("pseudo", "reset_w",      (),     "reset_w"),
    ("pseudo", "reset_l",      (),     "reset_l"),
    ("cap",    "unit",         (),     "unit"),
    ("opamp",  "pair",         (0,),   "pair w"),
    ("opamp",  "pair",         (1,),   "pair l"),
    ("opamp",  "load",         (0,),   "load w"),
    ("opamp",  "load",         (1,),   "load l"),
    ("opamp",  "stage",        (0,),   "stage w"),
    ("opamp",  "stage",        (1,),   "stage l"),
    ("opamp",  "mirror",       (0,),   "mirror w"),
    ("opamp",  "mirror",       (1,),   "mirror l"),
    ("opamp",  "cc_unit",      (),     "cc_unit"),
    ("opamp",  "rz_length",    (),     "rz_length"),
    ("bias",   "diode",        (0,),   "diode w"),
    ("bias",   "diode",        (1,),   "diode l"),
    ("bias",   "mirror",       (0,),   "mirror w"),
    ("bias",   "mirror",       (1,),   "mirror l"),
    ("bias",   "weak",         (0,),   "weak w"),
    ("bias",   "weak",         (1,),   "weak l"),
    ("bias",   "r_length",     (),     "r_length"),
    ("array",  "unit",         (),     "unit"),
    ("array",  "grading_unit", (),     "grading_unit"),
    ("array",  "switch",       (0,),   "switch w"),
    ("array",  "switch",       (1,),   "switch l"),
    ("array",  "logic",        (0,),   "logic w"),
    ("array",  "logic",        (1,),   "logic l"),
    ("array",  "feedback",     (0,),   "feedback w"),
    ("array",  "feedback",     (1,),   "feedback l"),
    ("vcm",    "length",       (),     "length"),
    ("vcm",    "cap_side",     (),     "cap_side"),
    ("vcm",    "pseudo",       (0,),   "pseudo w"),
    ("vcm",    "pseudo",       (1,),   "pseudo l"),
    ("vcm",    "logic",        (0,),   "logic w"),
    ("vcm",    "logic",        (1,),   "logic l"),
]

COUNTS = [
    ("mirror", "fingers",      (),        "fingers"),
    ("mirror", "ratios",       (0,),      "ratios"),
    ("pair",   "units",        (),        "units"),
    ("row",    "devices",      ("M1", 0), "devices"),
    ("string", "segments",     (),        "segments"),
    ("switch", "bits",         (),        "bits"),
    ("switch", "unit",         (),        "unit"),
    ("cap",    "weights",      (1,),      "weights"),
    ("opamp",  "pair",         (2,),      "pair units"),
    ("opamp",  "stage",        (2,),      "stage fingers"),
    ("opamp",  "tail",         (),        "tail"),
    ("opamp",  "source",       (),        "source"),
    ("opamp",  "cc_units",     (),        "cc_units"),
    ("opamp",  "cc_cols",      (),        "cc_cols"),
    ("opamp",  "rz_segments",  (),        "rz_segments"),
    ("bias",   "diode",        (2,),      "diode fingers"),
    ("bias",   "mirror",       (2,),      "mirror fingers"),
    ("bias",   "k",            (),        "k"),
    ("bias",   "out",          (),        "out"),
    ("bias",   "r_segments",   (),        "r_segments"),
    ("vcm",    "segments",     (),        "segments"),
    ("vcm",    "tap",          (),        "tap"),
    ("vcm",    "cap_units",    (),        "cap_units"),
]

TUPLES = [
    ("mirror", "ratios"), ("row", "devices"), ("cap", "weights"),
    ("opamp", "pair"), ("opamp", "load"), ("opamp", "stage"), ("opamp", "mirror"),
    ("bias", "diode"), ("bias", "mirror"), ("bias", "weak"),
    ("array", "switch"), ("array", "logic"), ("array", "feedback"),
    ("vcm", "pseudo"), ("vcm", "logic"),
]
BLOCK_TUPLES = [(maker, parameter) for maker, parameter in TUPLES
                if maker in ("opamp", "bias", "array", "vcm")]

NOT_REALS = [float("nan"), float("inf"), float("-inf"), "2", None, True, False]
NOT_COUNTS = [2.5, "2", 2.0, float("nan"), None, True]
NOT_TUPLES = [3, 20, "20", None]


def arguments(maker):
    """A maker's whole set of arguments, its defaults filled in."""
    kind, given = MAKERS[maker]
    defaults = {name: parameter.default
                for name, parameter in inspect.signature(kind).parameters.items()
                if parameter.default is not inspect.Parameter.empty}
    return {**defaults, **given}


def replaced(value, place, new):
    """value with the entry at place, a path of keys and indices, set to new."""
    if not place:
        return new
    key, *rest = place
    if isinstance(value, dict):
        return {**value, key: replaced(value[key], rest, new)}
    entries = list(value)
    entries[key] = replaced(entries[key], rest, new)
    return tuple(entries)


def make(maker, parameter, place, value):
    kind, _ = MAKERS[maker]
    given = arguments(maker)
    given[parameter] = replaced(given[parameter], place, value)
    return kind(**given)


def snapshot(folder):
    return {path.relative_to(folder): None if path.is_dir() else path.read_bytes()
            for path in sorted(folder.rglob("*"))}


@pytest.fixture
def sandbox(tmp_path, monkeypatch):
    """A working folder and a home, each holding a user's file."""
    for folder in ("work", "home"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "keep.txt").write_text("a user's file\n")
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.chdir(tmp_path / "work")
    return tmp_path


def refused(build, sandbox):
    """The message of the ValueError that build raises, having written nothing."""
    before = snapshot(sandbox)
    with pytest.raises(ValueError) as caught:
        build()
    assert snapshot(sandbox) == before
    return str(caught.value)


def names(message, label):
    return re.search(rf"(?<!\w){re.escape(label)}(?!\w)", message) is not None


def ids(cases):
    return [f"{case[0]}-{case[-1].replace(' ', '_')}" for case in cases]


# -----------------------------------------------------------------------------
# Valid arguments
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("maker", MAKERS)
def test_the_arguments_here_build(maker, sandbox):
    before = snapshot(sandbox)
    kind, _ = MAKERS[maker]
    assert kind(**arguments(maker)).name == MAKERS[maker][1]["name"]
    assert snapshot(sandbox) == before


def test_every_size_and_count_of_every_maker_is_covered():
    covered = {(maker, parameter) for maker, parameter, _, _ in REALS + COUNTS}
    for maker in MAKERS:
        kind, _ = MAKERS[maker]
        for parameter in inspect.signature(kind).parameters:
            if parameter in ("name", "kind", "guard", "override", "reset", "reset_kind"):
                continue
            assert (maker, parameter) in covered, (maker, parameter)


# -----------------------------------------------------------------------------
# Real sizes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value", NOT_REALS, ids=repr)
@pytest.mark.parametrize("maker, parameter, place, label", REALS, ids=ids(REALS))
def test_a_size_that_is_not_a_number_is_refused(maker, parameter, place, label, value,
                                                sandbox):
    message = refused(lambda: make(maker, parameter, place, value), sandbox)
    assert message == f"{label} must be a number in um, not {value!r}"


def test_a_huge_whole_size_is_refused_as_over_the_range(sandbox):
    message = refused(lambda: make("mirror", "w", (), 10 ** 400), sandbox)
    assert message.startswith("w = 1000") and "over the generator's maximum" in message


@pytest.mark.parametrize("maker, parameter, place, value, message", [
    ("opamp",  "pair",         (0,), 0.41,   "pair w = 0.41 um is under the device minimum"),
    ("opamp",  "rz_length",    (),   50.01,  "rz_length = 50.01 um is over the longest"),
    ("bias",   "weak",         (1,), 20.01,  "weak l = 20.01 um is over the generator's"),
    ("bias",   "r_length",     (),   0.5,    "r_length = 0.5 um is under the generator's"),
    ("array",  "grading_unit", (),   1.99,   "grading_unit = 1.99 um is under"),
    ("vcm",    "pseudo",       (0,), 1.005,  "pseudo w = 1.005 um is not a multiple of 0.01"),
    ("switch", "inverter_w",   (),   0.41,   "inverter_w = 0.41 um is under"),
    ("pseudo", "reset_l",      (),   0.49,   "reset_l = 0.49 um is under"),
    ("mirror", "w",            (),   100.01, "w = 100.01 um is over the generator's maximum"),
    ("ring",   "width",        (),   1.29,   "ring width must be at least 1.3 um"),
])
def test_a_size_out_of_range_is_refused_by_its_name(maker, parameter, place, value, message,
                                                    sandbox):
    assert message in refused(lambda: make(maker, parameter, place, value), sandbox)


# -----------------------------------------------------------------------------
# Counts
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value", NOT_COUNTS, ids=repr)
@pytest.mark.parametrize("maker, parameter, place, label", COUNTS, ids=ids(COUNTS))
def test_a_count_that_is_not_a_whole_number_is_refused(maker, parameter, place, label,
                                                       value, sandbox):
    message = refused(lambda: make(maker, parameter, place, value), sandbox)
    assert names(message, label), message
    assert f"must be a whole number, not {value!r}" in message


@pytest.mark.parametrize("maker, parameter, place, value, message", [
    ("opamp",  "pair",   (2,), 34, "pair units must be at most 32, not 34"),
    ("opamp",  "stage",  (2,), 0,  "stage fingers must be at least 1, not 0"),
    ("bias",   "diode",  (2,), 0,  "diode fingers must be at least 1, not 0"),
    ("mirror", "ratios", (0,), 0,  "each output ratio must be at least 1, not 0, in ratios (0,)"),
])
def test_a_count_out_of_range_is_refused_by_its_name(maker, parameter, place, value, message,
                                                     sandbox):
    assert message in refused(lambda: make(maker, parameter, place, value), sandbox)


# Counts that a block passes on to one row, refused by the block's own names
@pytest.mark.parametrize("maker, changes, message", [
    ("opamp", {"tail": 6, "source": 58}, "tail 6 and source 58 need 65 fingers in the bias row"),
    ("opamp", {"tail": 58, "source": 6}, "tail 58 and source 6 need 65 fingers in the bias row"),
    ("bias",  {"k": 32, "diode": (10, 1, 2)}, "k 32 and diode fingers 2 need 66 fingers"),
    ("bias",  {"mirror": (4, 4, 16), "out": 1},
     "mirror fingers 16 and out 1 need 65 fingers in the nfet row"),
    ("bias",  {"mirror": (8, 4, 7), "out": 4},
     "mirror fingers 7 and out 4 need 71 fingers in the nfet row"),
])
def test_a_block_refuses_a_row_past_its_length_by_its_own_names(maker, changes, message,
                                                                sandbox):
    kind, _ = MAKERS[maker]
    assert message in refused(lambda: kind(**{**arguments(maker), **changes}), sandbox)


@pytest.mark.parametrize("maker, changes", [
    ("opamp", {"tail": 6, "source": 57}),
    ("bias",  {"k": 31, "diode": (10, 1, 2)}),
    ("bias",  {"mirror": (4, 4, 15), "out": 1}),
    ("bias",  {"mirror": (8, 4, 6), "out": 4}),
])
def test_a_block_takes_a_row_at_its_full_length(maker, changes, sandbox):
    kind, _ = MAKERS[maker]
    assert kind(**{**arguments(maker), **changes}).name == MAKERS[maker][1]["name"]


@pytest.mark.parametrize("maker", ["mirror", "pair", "row"])
@pytest.mark.parametrize("value", [2, 0, "yes", None])
def test_a_guard_that_is_not_true_or_false_is_refused(maker, value, sandbox):
    message = refused(lambda: make(maker, "guard", (), value), sandbox)
    assert message == f"guard must be True or False, not {value!r}"


# -----------------------------------------------------------------------------
# Tuples
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("value", NOT_TUPLES, ids=repr)
@pytest.mark.parametrize("maker, parameter", TUPLES, ids=ids(TUPLES))
def test_a_bare_value_where_a_tuple_belongs_is_refused(maker, parameter, value, sandbox):
    message = refused(lambda: make(maker, parameter, (), value), sandbox)
    assert message.startswith(f"{parameter} must "), message
    assert message.endswith(f"not {value!r}"), message


@pytest.mark.parametrize("length", ["short", "long"])
@pytest.mark.parametrize("maker, parameter", BLOCK_TUPLES, ids=ids(BLOCK_TUPLES))
def test_a_block_tuple_of_the_wrong_length_is_refused(maker, parameter, length, sandbox):
    default = arguments(maker)[parameter]
    value = default[:-1] if length == "short" else default + default[-1:]
    message = refused(lambda: make(maker, parameter, (), value), sandbox)
    assert re.fullmatch(rf"{parameter} must be \(w, l(, \w+)?\), not \(.*\)", message), message


@pytest.mark.parametrize("maker, parameter, value", [
    ("mirror", "ratios",  ()),
    ("mirror", "ratios",  [1, 2.5]),
    ("cap",    "weights", "12"),
    ("row",    "devices", {}),
    ("row",    "devices", {"M1": 1}),
])
def test_an_empty_or_odd_list_is_refused_by_its_name(maker, parameter, value, sandbox):
    assert names(refused(lambda: make(maker, parameter, (), value), sandbox), parameter)


def test_a_list_is_taken_for_a_blocks_tuple(sandbox):
    assert Opamp("amp", pair=[20, 2, 12]).parts[2].primitive.units == 12
    assert Vcm("vcm", pseudo=[1.0, 1.0]).pseudo.primitive.w == 1.0


# -----------------------------------------------------------------------------
# The VGA's sub-blocks
# -----------------------------------------------------------------------------

ROLES = {"opamp": Opamp, "bias": Bias, "array": InputArray, "vcm": Vcm}


@pytest.fixture(scope="module")
def blocks():
    return {"opamp": Opamp("vga_amp"), "bias": Bias("vga_ref"), "array": InputArray("vga_arr"),
            "vcm": Vcm("vga_mid")}


def test_the_vga_builds_from_its_blocks(blocks, sandbox):
    before = snapshot(sandbox)
    assert Vga("vga_top", **blocks).subcells[1] is blocks["opamp"]
    assert snapshot(sandbox) == before


@pytest.mark.parametrize("value", [20, 2.5, float("nan"), "vga_amp", None, True, ("vga_amp",)],
                         ids=repr)
@pytest.mark.parametrize("role", ROLES)
def test_the_vga_refuses_what_is_not_its_block(role, value, blocks, sandbox):
    cells = {**blocks, role: value}
    message = refused(lambda: Vga("vga_top", **cells), sandbox)
    assert message.startswith(f"{role} must be a {ROLES[role].__name__}, not "), message


@pytest.mark.parametrize("role", ROLES)
def test_the_vga_refuses_another_block_in_a_role(role, blocks, sandbox):
    others = [other for other in ROLES if other != role]
    cells = {**blocks, role: blocks[others[0]]}
    message = refused(lambda: Vga("vga_top", **cells), sandbox)
    assert message.startswith(f"{role} must be a {ROLES[role].__name__}"), message
