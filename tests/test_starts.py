import pytest

from touvra.review import starts as module
from touvra.review.starts import level, read_levels, spanwise
from touvra.waveform import MeasurementError

RAW = """Title: Touvra operating point
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
	0	v(xdut.vbp)	voltage
	1	v(XDUT.N5P)	voltage
	2	i(vdda)	current
	3	v(vdda#branch)	current
Values:
 0	2.480000000000000e+00
	8.900000000000000e-01
	-4.960000000000000e-04
	-4.960000000000000e-04
"""


def write(path, text):
    path.write_text(text)
    return path


def test_reads_node_levels(tmp_path):
    levels = read_levels(write(tmp_path / "op.raw", RAW))
    assert levels == {"xdut.vbp": pytest.approx(2.48), "xdut.n5p": pytest.approx(0.89)}


def test_garbled_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match="unreadable value"):
        read_levels(write(tmp_path / "op.raw", RAW.replace("8.900000000000000e-01", "8.9e-0x")))
    with pytest.raises(MeasurementError, match="variables but"):
        read_levels(write(tmp_path / "op.raw", RAW.rsplit("\t", 1)[0] + "\n"))
    with pytest.raises(MeasurementError, match="no Variables"):
        read_levels(write(tmp_path / "op.raw", "Title: nothing\n"))
    with pytest.raises(MeasurementError, match="no "):
        read_levels(tmp_path / "absent.raw")


def corners(slow, typical, fast, name="node"):
    return {"slow_cold": {name: slow}, "typical": {name: typical}, "fast_hot": {name: fast}}


def test_levels_in_corner_order():
    assert level(corners(1.11, 2.22, 3.33), "node") == "level(1.11, 2.22, 3.33)"
    assert level(corners(3.33, 2.22, 1.11), "node") == "level(3.33, 2.22, 1.11)"


def test_rails():
    assert level(corners(0.001, -0.002, 0.003), "node") == "0"
    assert level(corners(2.699, 3.3, 3.601), "node") == "vdd"
    assert spanwise([corners(0.0, 0.0, 0.0)] * 4, "node") == "v(node)=0"
    assert spanwise([corners(2.7, 3.3, 3.6)] * 4, "node") == "v(node)={vdd}"
    # the supply of another corner is no rail
    assert level(corners(3.3, 3.3, 3.3), "node") == "level(3.30, 3.30, 3.30)"


def test_missing_node_fails():
    with pytest.raises(MeasurementError, match="no node other"):
        level(corners(1.0, 1.0, 1.0), "other")


def test_node_takes_its_span_level():
    on = corners(1.19, 1.13, 1.06)
    off = corners(0.0, 0.0, 0.0)
    assert spanwise([on, off, off, off], "node") == "v(node)={(1-c3)*(1-c4)*level(1.19, 1.13, 1.06)}"
    assert spanwise([off, off, off, on], "node") == "v(node)={c3*c4*level(1.19, 1.13, 1.06)}"
    assert spanwise([on, on, on, on], "node") == "v(node)={level(1.19, 1.13, 1.06)}"
    rail = corners(2.7, 3.3, 3.6)
    assert spanwise([off, rail, on, rail], "node") == (
        "v(node)={c3*(1-c4)*vdd + (1-c3)*c4*level(1.19, 1.13, 1.06) + c3*c4*vdd}")


def test_span_levels_in_span_order():
    first, second = corners(0.91, 0.89, 0.88), corners(0.95, 0.93, 0.92)
    assert spanwise([first, first, second, first], "node") == (
        "v(node)={(1-c3)*(1-c4)*level(0.91, 0.89, 0.88) + c3*(1-c4)*level(0.91, 0.89, 0.88)"
        " + (1-c3)*c4*level(0.95, 0.93, 0.92) + c3*c4*level(0.91, 0.89, 0.88)}")
    assert spanwise([second, second, first, second], "node") == (
        "v(node)={(1-c3)*(1-c4)*level(0.95, 0.93, 0.92) + c3*(1-c4)*level(0.95, 0.93, 0.92)"
        " + (1-c3)*c4*level(0.91, 0.89, 0.88) + c3*c4*level(0.95, 0.93, 0.92)}")


def test_span_missing_a_node_fails():
    with pytest.raises(MeasurementError, match="no node node"):
        spanwise([corners(1.0, 1.0, 1.0), corners(1.0, 1.0, 1.0, name="other"),
                  corners(1.0, 1.0, 1.0), corners(1.0, 1.0, 1.0)], "node")


def test_deck_names_the_corner_and_code(tmp_path):
    text = module.deck(tmp_path, "fast_hot", 5, None)
    assert "mos_ff" in text and "res_bcs" in text and ".temp 125" in text
    assert ".param c0=1 c1=0 c2=1 c3=0 c4=0" in text
    assert ".include" not in text.split("xdut ")[1].split(".control")[0]


MACRO_STARTS = """\
* a start file of the macro
.func level(slow, typical, fast) {vdd < 3 ? slow : vdd < 3.45 ? typical : fast}
.option itl1=500
.nodeset v(xdut.pdh)=0 v(xdut.pdhb)={vdd}
.nodeset v(xdut.xfilter.xsb.n3p)={level(0.91, 0.89, 0.88)}
.nodeset v(xdut.n5n)={level(0.92, 0.90, 0.87)}
.nodeset v(xdut.xfilter.xt0o.ga)={level(1.81, 2.49, 2.85)}
.nodeset v(xdut.xfilter.xsa.xt4o.gb)={level(1.71, 2.39, 2.75)}
.nodeset v(xdut.xfilter.xsa.xcm4.z)={level(0.84, 1.52, 1.96)}
.nodeset v(xdut.xfilter.xs1.xt1.vcom)={level(0.72, 0.65, 0.55)}
.nodeset v(xdut.xfilter.xsa.d5p)={level(1.1, 1.2, 1.3)}
.nodeset v(xdut.xbias.en1)={(1-c3)*(1-c4)*vdd}
.nodeset v(xdut.vbnc2)={(1-c4)*level(1.18, 1.12, 1.06)}
.nodeset v(xdut.fbnc1)={level(1.19, 1.13, 1.06)}
.nodeset v(xdut.xen.ramp)={vdd}
.nodeset v(vcm)={level(0.91, 0.89, 0.89)}
.nodeset v(xdut.sump)={level(1.16, 1.1, 1.0)}
"""


def cm_loop_lines(text):
    return [line for line in text.splitlines() if line.startswith(".nodeset")]


def test_cm_loop_starts_take_the_deck_names():
    lines = cm_loop_lines(module.cm_loop_starts(MACRO_STARTS, ["xw10", "xw55"]))
    assert lines == [
        ".nodeset v(n3p)={level(0.91, 0.89, 0.88)}",
        ".nodeset v(c3p)={level(0.91, 0.89, 0.88)}",
        ".nodeset v(n5n)={level(0.92, 0.90, 0.87)}",
        ".nodeset v(c5n)={level(0.92, 0.90, 0.87)}",
        ".nodeset v(xcm4.z)={level(0.84, 1.52, 1.96)}",
        ".nodeset v(xr1.vcom)={level(0.72, 0.65, 0.55)}",
        ".nodeset v(r5p)={level(1.1, 1.2, 1.3)}",
        ".nodeset v(xbias.en1)={(1-c3)*(1-c4)*vdd}",
        ".nodeset v(vbnc2)={(1-c4)*level(1.18, 1.12, 1.06)}",
        ".nodeset v(vcm)={level(0.91, 0.89, 0.89)}",
        ".nodeset v(sump)={level(1.16, 1.1, 1.0)}",
        ".nodeset v(xw10.ga)={level(1.81, 2.49, 2.85)}",
        ".nodeset v(xw10.gb)={level(1.81, 2.49, 2.85)}",
        ".nodeset v(xw55.ga)={level(1.81, 2.49, 2.85)}",
        ".nodeset v(xw55.gb)={level(1.81, 2.49, 2.85)}",
    ]


def test_cm_loop_starts_keep_the_level_function():
    text = module.cm_loop_starts(MACRO_STARTS, ["xw10"])
    assert ".func level(slow, typical, fast)" in text and ".option itl1=500" in text


def test_cm_loop_starts_refuse_an_unknown_node():
    with pytest.raises(MeasurementError, match="no name in the common-mode loop deck for xdut.xnew.a"):
        module.cm_loop_starts(MACRO_STARTS + ".nodeset v(xdut.xnew.a)=1\n", ["xw10"])


def test_cm_loop_starts_refuse_garbled_or_short_input():
    with pytest.raises(MeasurementError, match="unreadable start line"):
        module.cm_loop_starts(MACRO_STARTS + ".nodeset v(vcm=0.9\n", ["xw10"])
    with pytest.raises(MeasurementError, match="no start for"):
        module.cm_loop_starts(MACRO_STARTS.replace("xt0o.ga", "xt0o.gx"), ["xw10"])


def test_first_span_term():
    spans = ("{(1-c3)*(1-c4)*level(0.84, 1.52, 1.96) + c3*(1-c4)*level(0.83, 1.51, 1.95)"
             " + (1-c3)*c4*level(0.77, 1.46, 1.91) + c3*c4*vdd}")
    assert module.first_span(spans) == "{level(0.84, 1.52, 1.96)}"
    assert module.first_span("{c3*(1-c4)*vdd + c3*c4*vdd}") == "0"
    assert module.first_span("{(1-c3)*(1-c4)*vdd + c3*c4*level(1.0, 1.1, 1.2)}") == "{vdd}"
    assert module.first_span("{level(0.91, 0.89, 0.90)}") == "{level(0.91, 0.89, 0.90)}"
    assert module.first_span("0") == "0"
    tree = "{(1-c0)*level(1.900, 2.000, 2.100) + c0*level(1.930, 2.030, 2.130)}"
    assert module.first_span(tree) == tree


def test_cm_loop_starts_hold_only_switched_lines_at_their_span():
    text = MACRO_STARTS + (
        ".nodeset v(xdut.xfilter.xsa.xcm5.z)={(1-c3)*(1-c4)*level(0.84, 1.52, 1.96)"
        " + (1-c3)*c4*level(0.77, 1.46, 1.91)}\n"
        ".nodeset v(xdut.vbpc1)={(1-c3)*(1-c4)*level(1.28, 1.98, 2.41) + c3*(1-c4)*vdd"
        " + (1-c3)*c4*vdd + c3*c4*vdd}\n")
    lines = cm_loop_lines(module.cm_loop_starts(text, ["xw10"]))
    assert ".nodeset v(xcm5.z)={level(0.84, 1.52, 1.96)}" in lines
    assert (".nodeset v(vbpc1)={(1-c3)*(1-c4)*level(1.28, 1.98, 2.41) + c3*(1-c4)*vdd"
            " + (1-c3)*c4*vdd + c3*c4*vdd}") in lines


def test_deck_copies(tmp_path):
    deck = write(tmp_path / "deck.sp", "title\nxw10 a b c d e gm_out k=1\nxr1 a b gm_in\n"
                 "* xw99 a gm_out\nxw11 a b gm_out k=2\n")
    assert module.deck_copies(deck) == ["xw10", "xw11"]
    with pytest.raises(MeasurementError, match="no gm_out"):
        module.deck_copies(write(tmp_path / "none.sp", "title\nxr1 a b gm_in\n"))
    with pytest.raises(MeasurementError, match="no "):
        module.deck_copies(tmp_path / "absent.sp")


def tap_points(shift=0.0):
    taps = [1.90, 1.93, 1.97, 2.01, 2.06, 2.11, 2.16, 2.22]
    return {corner: {f"xdut.xdac.tap{index}": value + offset + shift
                     for index, value in enumerate(taps)}
            for corner, offset in (("slow_cold", -0.2), ("typical", 0.0), ("fast_hot", 0.1))}


def evaluate(line, code, corner=1):
    """The start of a tree line at a code, with level() picking one corner."""
    expression = line.split("=", 1)[1].strip("{}")
    names = {f"c{bit}": (code >> bit) & 1 for bit in range(3)}
    names["level"] = lambda *values: values[corner]
    return eval(expression, {"__builtins__": {}}, names)


def test_tree_starts_at_the_selected_tap():
    points = tap_points()
    lines = {line.split("=", 1)[0]: line for line in module.tree(points)}
    assert set(lines) == {f"v(xdut.xdac.{name})" for name in
                          ("a0", "a1", "a2", "a3", "b0", "b1", "c0")} | {"v(xdut.vtune)"}
    for code in range(8):
        tap = points["typical"][f"xdut.xdac.tap{code}"]
        assert evaluate(lines["v(xdut.vtune)"], code) == pytest.approx(tap, abs=1e-3)
        assert evaluate(lines["v(xdut.xdac.c0)"], code) == pytest.approx(tap, abs=1e-3)
        assert evaluate(lines["v(xdut.xdac.a3)"], code) == pytest.approx(
            points["typical"][f"xdut.xdac.tap{6 + (code & 1)}"], abs=1e-3)
        assert evaluate(lines["v(xdut.xdac.b0)"], code) == pytest.approx(
            points["typical"][f"xdut.xdac.tap{code & 3}"], abs=1e-3)
    # the corners keep their order
    assert evaluate(lines["v(xdut.vtune)"], 5, corner=0) == pytest.approx(2.11 - 0.2, abs=1e-3)
    assert evaluate(lines["v(xdut.vtune)"], 5, corner=2) == pytest.approx(2.11 + 0.1, abs=1e-3)


def test_tree_refuses_a_missing_tap():
    points = tap_points()
    del points["typical"]["xdut.xdac.tap6"]
    with pytest.raises(MeasurementError, match="tap6"):
        module.tree(points)
