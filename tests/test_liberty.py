import pytest

from elerin.liberty import LibertyError, clock_arc

SLEWS = (0.02, 0.1, 0.5)
LOADS = (0.001, 0.03, 0.3)

# bilinear in slew (ns) and load (pF), so interpolation is exact
PLANES = {"cell_rise": (0.20, 0.5, 3.0), "cell_fall": (0.15, 0.4, 2.0),
          "rise_transition": (0.02, 0.1, 4.0), "fall_transition": (0.01, 0.05, 3.5)}


def table(name, plane, scale=1.0, template="delay_3x3"):
    """A table in the library's time unit, scale of them to a nanosecond."""
    base, per_slew, per_load = plane
    rows = ", \\\n".join(
        '"' + ", ".join(f"{(base + per_slew * s + per_load * c) * scale:.6g}" for c in LOADS) + '"' for s in SLEWS)
    return (f"        {name} ({template}) {{\n"
            f"          index_1 (\"{', '.join(f'{s * scale:g}' for s in SLEWS)}\");\n"
            f"          index_2 (\"{', '.join(map(str, LOADS))}\");\n"
            f"          values ( \\\n{rows} \\\n          );\n        }}\n")


def liberty(time_unit="1ns", scale=1.0, axes=("input_net_transition", "total_output_net_capacitance"),
            planes=PLANES):
    arc = "".join(table(name, plane, scale) for name, plane in planes.items())
    clear = table("cell_fall", (9.0, 0.0, 0.0), scale)
    return f"""library (test) {{
  time_unit : "{time_unit}";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_3x3) {{
    variable_1 : {axes[0]};
    variable_2 : {axes[1]};
  }}
  cell (flop_1) {{
    pin (Q) {{
      direction : "output";
      timing () {{
        related_pin : "RESET_B";
        timing_type : clear;
{clear}      }}
      timing () {{
        related_pin : "CLK";
        timing_type : rising_edge;
{arc}      }}
    }}
    pin (CLK) {{
      direction : "input";
    }}
  }}
}}
"""


def expected(name, slew_ns, load_pf):
    base, per_slew, per_load = PLANES[name]
    return (base + per_slew * slew_ns + per_load * load_pf) * 1e-9


def test_arc_between_grid_points():
    arc = clock_arc(liberty(), "flop_1", "Q", "CLK", 0.06e-9, 0.012e-12)
    for name in PLANES:
        assert arc[name] == pytest.approx(expected(name, 0.06, 0.012), rel=1e-6)
    assert arc["cell_rise"] > arc["cell_fall"]


def test_arc_on_a_grid_point():
    arc = clock_arc(liberty(), "flop_1", "Q", "CLK", 0.1e-9, 0.3e-12)
    assert arc["cell_rise"] == pytest.approx(expected("cell_rise", 0.1, 0.3), rel=1e-6)


def test_time_unit_of_picoseconds():
    arc = clock_arc(liberty("1ps", 1000.0), "flop_1", "Q", "CLK", 0.06e-9, 0.012e-12)
    assert arc["cell_fall"] == pytest.approx(expected("cell_fall", 0.06, 0.012), rel=1e-6)


def test_other_arcs_of_the_pin_are_left_out():
    arc = clock_arc(liberty(), "flop_1", "Q", "CLK", 0.02e-9, 0.001e-12)
    assert arc["cell_fall"] < 1e-9


@pytest.mark.parametrize("slew, load", [(0.01e-9, 0.01e-12), (0.1e-9, 0.5e-12)])
def test_point_outside_the_grid_fails(slew, load):
    with pytest.raises(LibertyError, match="outside"):
        clock_arc(liberty(), "flop_1", "Q", "CLK", slew, load)


@pytest.mark.parametrize("cell, pin, clock", [("flop_2", "Q", "CLK"), ("flop_1", "QN", "CLK"),
                                              ("flop_1", "Q", "CLKB")])
def test_missing_cell_pin_or_arc_fails(cell, pin, clock):
    with pytest.raises(LibertyError):
        clock_arc(liberty(), cell, pin, clock, 0.06e-9, 0.012e-12)


def test_missing_table_fails():
    planes = dict(PLANES)
    del planes["fall_transition"]
    with pytest.raises(LibertyError, match="fall_transition"):
        clock_arc(liberty(planes=planes), "flop_1", "Q", "CLK", 0.06e-9, 0.012e-12)


def test_swapped_table_axes_fail():
    with pytest.raises(LibertyError, match="indexed"):
        clock_arc(liberty(axes=("total_output_net_capacitance", "input_net_transition")), "flop_1", "Q", "CLK",
                  0.06e-9, 0.012e-12)


def test_garbled_value_fails():
    text = liberty().replace("0.2", "0.2x", 1)
    with pytest.raises(LibertyError):
        clock_arc(text, "flop_1", "Q", "CLK", 0.06e-9, 0.012e-12)


def test_truncated_text_fails():
    text = liberty()
    with pytest.raises(LibertyError):
        clock_arc(text[: text.index("rise_transition")], "flop_1", "Q", "CLK", 0.06e-9, 0.012e-12)


def test_unknown_time_unit_fails():
    with pytest.raises(LibertyError, match="time_unit"):
        clock_arc(liberty("1us"), "flop_1", "Q", "CLK", 0.06e-9, 0.012e-12)
