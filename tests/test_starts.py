import pytest

from touvra.review import starts as module
from touvra.review.starts import level, read_levels, static, switched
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
    assert static(corners(0.0, 0.0, 0.0), "node") == "v(node)=0"
    assert static(corners(2.7, 3.3, 3.6), "node") == "v(node)={vdd}"
    # the supply of another corner is no rail
    assert level(corners(3.3, 3.3, 3.3), "node") == "level(3.30, 3.30, 3.30)"


def test_missing_node_fails():
    with pytest.raises(MeasurementError, match="no node other"):
        level(corners(1.0, 1.0, 1.0), "other")


def test_switched_line_follows_its_group():
    on = corners(1.19, 1.13, 1.06)
    off = corners(0.0, 0.0, 0.0)
    assert switched(on, off, "node", 1) == "v(node)={(1-c3)*(1-c4)*level(1.19, 1.13, 1.06)}"
    assert switched(off, on, "node", 3) == "v(node)={(1-(1-c3*c4))*level(1.19, 1.13, 1.06)}"
    assert switched(on, on, "node", 2) == "v(node)={level(1.19, 1.13, 1.06)}"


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


def test_deck_copies(tmp_path):
    deck = write(tmp_path / "deck.sp", "title\nxw10 a b c d e gm_out k=1\nxr1 a b gm_in\n"
                 "* xw99 a gm_out\nxw11 a b gm_out k=2\n")
    assert module.deck_copies(deck) == ["xw10", "xw11"]
    with pytest.raises(MeasurementError, match="no gm_out"):
        module.deck_copies(write(tmp_path / "none.sp", "title\nxr1 a b gm_in\n"))
    with pytest.raises(MeasurementError, match="no "):
        module.deck_copies(tmp_path / "absent.sp")
