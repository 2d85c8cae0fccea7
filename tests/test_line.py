# ---------------------------------------------------------------------------
# test_line.py
# Pi and ladder load parsing
# ---------------------------------------------------------------------------

import pytest

from yoke.errors import YokeError
from yoke.line import LineError, parse_ladder, parse_line, parse_value

# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("text, value", [
    ("20f",    20e-15),
    ("20F",    20e-15),
    ("3p",     3e-12),
    ("3P",     3e-12),
    ("7n",     7e-9),
    ("7N",     7e-9),
    ("2u",     2e-6),
    ("2U",     2e-6),
    ("5m",     5e-3),
    ("5M",     5e-3),
    ("2k",     2e3),
    ("2K",     2e3),
    ("1meg",   1e6),
    ("1MEG",   1e6),
    ("1.5Meg", 1.5e6),
    ("500",    500.0),
    (".5p",    0.5e-12),
    ("4.",     4.0),
    ("1e3",    1e3),
    ("2.5E-15", 2.5e-15),
])
def test_suffixes(text, value):
    assert parse_value(text, "R") == pytest.approx(value, rel=1e-15, abs=0.0)


def test_scaled_value_is_nearest_float():
    assert parse_value("20f") == 2e-14
    assert parse_value("480f") == 4.8e-13


@pytest.mark.parametrize("text", ["20fF", "1mil", "10ohm", "1g", "5x", "1e", "e3", "1.2.3", "inf", "nan", "2 k", "--1", "\u0663p"])
def test_malformed_number(text):
    with pytest.raises(LineError, match=r"Cn value .* not a SPICE number"):
        parse_value(text, "Cn")


@pytest.mark.parametrize("text", ["1e3k", "5e-1k", "4.8e2f"])
def test_exponent_and_scale_factor_together_are_refused(text):
    # ngspice reads 5e-1k as 0.5, so Yoke would read it otherwise
    with pytest.raises(LineError, match="both an exponent and a scale factor"):
        parse_value(text, "R")


@pytest.mark.parametrize("text", ["1e999", "1e-400"])
def test_out_of_range(text):
    with pytest.raises(LineError, match="Cf value .* out of range"):
        parse_value(text, "Cf")


# ---------------------------------------------------------------------------
# Pi load
# ---------------------------------------------------------------------------


def test_pi_load():
    load = parse_line("R=500,Cn=20f,Cf=480f")
    assert load.resistance == 500.0
    assert load.near_capacitance == 20e-15
    assert load.far_capacitance == 480e-15
    assert load.total_capacitance == pytest.approx(500e-15, rel=1e-15, abs=0.0)
    assert load.typed == {"R": "500", "Cn": "20f", "Cf": "480f"}
    assert load.text == "R=500,Cn=20f,Cf=480f"


def test_pi_order_and_spaces():
    load = parse_line(" Cf = 1.2p , R=2k, Cn=0 ")
    assert (load.resistance, load.near_capacitance, load.far_capacitance) == (2e3, 0.0, 1.2e-12)
    assert load.typed == {"Cf": "1.2p", "R": "2k", "Cn": "0"}


def test_pi_network():
    network = parse_line("R=500,Cn=20f,Cf=480f").network()
    assert network.capacitance == (20e-15, 480e-15)
    assert network.resistors == ((0, 1, 500.0),)
    assert parse_line("R=500,Cn=20f,Cf=480f").far_node == 1


def test_pi_zero_resistance_refused_with_the_lumped_load():
    with pytest.raises(LineError, match=r"R=0, which ngspice cannot simulate.* --line R=1,Cn=500f,Cf=0 "):
        parse_line("R=0,Cn=20f,Cf=480f")
    with pytest.raises(LineError, match="R=0"):
        parse_line("R=0.0e3,Cn=20f,Cf=480f")
    assert parse_line("R=1e-3,Cn=20f,Cf=480f").resistance == 1e-3


def test_ladder_zero_resistance_refused_with_the_lumped_load():
    with pytest.raises(LineError, match=r"ladder N=4,R=0,C=100f has R=0.* --line R=1,Cn=100f,Cf=0 "):
        parse_ladder("N=4,R=0,C=100f")
    assert parse_ladder("N=4,R=1e-3,C=100f").resistance == 1e-3


@pytest.mark.parametrize("text", ["R=0,Cn=20f,Cf=480f", "R=0,Cn=0,Cf=1.5p", "R=0,Cn=333f,Cf=0"])
def test_lumped_load_holds_the_whole_capacitance_at_the_near_end(text):
    typed = parse_line(text.replace("R=0", "R=1"))
    with pytest.raises(LineError) as refused:
        parse_line(text)
    lumped = parse_line(str(refused.value).split("--line ")[1].split(" ")[0])
    assert lumped.near_capacitance == pytest.approx(typed.total_capacitance, rel=1e-6, abs=1e-21)
    assert lumped.far_capacitance == 0.0


@pytest.mark.parametrize("text, message", [
    ("",                             "pi load is empty"),
    ("   ",                          "pi load is empty"),
    ("R=500,Cn=20f",                 "lacks key 'Cf'"),
    ("Cf=480f",                      "lacks key 'R', 'Cn'"),
    ("R=500,Cn=20f,Cf=480f,R=600",   "key 'R' is repeated"),
    ("R=500,Cn=20f,Cf=480f,Cx=1f",   "unknown key 'Cx'"),
    ("R=500,cn=20f,Cf=480f",         "unknown key 'cn'"),
    ("R=500,Cn=-20f,Cf=480f",        "Cn value '-20f' is negative"),
    ("R=-1,Cn=20f,Cf=480f",          "R value '-1' is negative"),
    ("R=500,Cn=20f,Cf=480q",         "Cf value '480q' is not a SPICE number"),
    ("R=500,Cn=20f,Cf=",             "Cf has no value"),
    ("R=500,Cn=20f,,Cf=480f",        "has an empty item"),
    ("R500,Cn=20f,Cf=480f",          "item 'R500' of pi load"),
    ("R=500,Cn=0,Cf=0",              "Cn and Cf are both zero"),
])
def test_pi_refused(text, message):
    with pytest.raises(LineError, match=message):
        parse_line(text)


def test_error_classes():
    with pytest.raises(YokeError):
        parse_line("")
    with pytest.raises(ValueError):
        parse_line("")


# ---------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------


def test_ladder():
    load = parse_ladder("N=10,R=2k,C=400f")
    assert (load.sections, load.resistance, load.capacitance) == (10, 2e3, 400e-15)
    assert load.typed == {"N": "10", "R": "2k", "C": "400f"}
    assert load.far_node == 10


def test_ladder_network():
    network = parse_ladder("N=4,R=2k,C=400f").network()
    assert network.capacitance[0] == 0.0
    assert network.capacitance[1:] == pytest.approx([100e-15] * 4, rel=1e-15, abs=0.0)
    assert [(first, second) for first, second, _ in network.resistors] == [(0, 1), (1, 2), (2, 3), (3, 4)]
    assert [value for _, _, value in network.resistors] == pytest.approx([500.0] * 4, rel=1e-15, abs=0.0)
    assert sum(network.capacitance) == pytest.approx(400e-15, rel=1e-12, abs=0.0)


@pytest.mark.parametrize("text, message", [
    ("",                        "ladder is empty"),
    ("N=10,R=2k",               "lacks key 'C'"),
    ("N=10,R=2k,C=400f,N=3",    "key 'N' is repeated"),
    ("N=10,R=2k,C=400f,L=1n",   "unknown key 'L'"),
    ("N=10,R=-2k,C=400f",       "R value '-2k' is negative"),
    ("N=10,R=2k,C=-400f",       "C value '-400f' is negative"),
    ("N=10,R=2kk,C=400f",       "R value '2kk' is not a SPICE number"),
    ("N=0,R=2k,C=400f",         "N value '0' is not a whole number"),
    ("N=2.5,R=2k,C=400f",       "N value '2.5' is not a whole number"),
    ("N=-3,R=2k,C=400f",        "N value '-3' is not a whole number"),
    ("N=1k,R=2k,C=400f",        "N value '1k' is not a whole number"),
    ("N=\u0663,R=2k,C=400f",    "is not a whole number"),
    ("N=101,R=2k,C=400f",       "N value '101' is not a whole number"),
    ("N=10,R=2k,C=0",           "C is zero"),
    ("N=10,R=0,C=400f",         "R=0, which ngspice cannot simulate"),
])
def test_ladder_refused(text, message):
    with pytest.raises(LineError, match=message):
        parse_ladder(text)


# ---------------------------------------------------------------------------
# Spaces in place of commas
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("parse, text, example", [
    (parse_line,   "R=500 Cn=20f Cf=480f",   "R=500,Cn=20f,Cf=480f"),
    (parse_line,   "R=500,Cn=20f Cf=480f",   "R=500,Cn=20f,Cf=480f"),
    (parse_ladder, "N=10 R=2k C=400f",       "N=10,R=2k,C=400f"),
])
def test_items_apart_by_spaces_name_the_comma(parse, text, example):
    # R=500 Cn=20f Cf=480f was said to lack Cn and Cf
    kind = "pi load" if parse is parse_line else "ladder"
    with pytest.raises(LineError, match=f"{kind} '{text}' separates its items with spaces; separate them with "
                                        f"commas, such as {example}"):
        parse(text)


@pytest.mark.parametrize("text, key, value", [("R=500,Cn=20 f,Cf=480f", "Cn", "20 f"),
                                              ("R=5 00,Cn=20f,Cf=480f", "R", "5 00")])
def test_value_with_a_space_names_the_space(text, key, value):
    with pytest.raises(LineError, match=f"{key} value '{value}' of pi load holds a space; write the number and its "
                                        "scale factor together"):
        parse_line(text)


def test_spaces_around_items_are_still_accepted():
    load = parse_line(" R = 500 , Cn=20f ,Cf= 480f ")
    assert (load.resistance, load.near_capacitance * 1e15, load.far_capacitance * 1e15) == \
        pytest.approx((500.0, 20.0, 480.0), abs=1e-9)
