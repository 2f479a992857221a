import pytest

from jeqcrit import sdf

TINY = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "tiny")
 (DIVIDER .)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0500:0.0600:0.0700) (0.0400:0.0450:0.0500))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dfxtp_1")
  (INSTANCE core.r1)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.3162::0.3162) (0.3200::0.3200))
   )
  )
 )
)
"""


def changed(before, after):
    return [(old, new) for old, new in zip(before.splitlines(), after.splitlines()) if old != new]


def test_a_rise_addition_changes_the_rise_triple_alone():
    stretched = sdf.stretch(TINY, {("u1", "A", "Y"): {"rise": 0.0123}})

    assert changed(TINY, stretched) == [("    (IOPATH A Y (0.0500:0.0600:0.0700) (0.0400:0.0450:0.0500))",
                                         "    (IOPATH A Y (0.0623:0.0723:0.0823) (0.0400:0.0450:0.0500))")]
    assert sdf.read(stretched)["u1", "A", "Y"]["fall"] == sdf.read(TINY)["u1", "A", "Y"]["fall"]


def test_a_fall_addition_changes_the_fall_triple_alone_and_an_edge_port_matches():
    stretched = sdf.stretch(TINY, {("core/r1", "CLK", "Q"): {"fall": 0.091023}})

    assert changed(TINY, stretched) == [("    (IOPATH (posedge CLK) Q (0.3162::0.3162) (0.3200::0.3200))",
                                         "    (IOPATH (posedge CLK) Q (0.3162::0.3162) (0.411023::0.411023))")]
    assert sdf.read(stretched)["core/r1", "CLK", "Q"] == {"rise": (0.3162, None, 0.3162),
                                                         "fall": (0.411023, None, 0.411023)}


def test_a_file_in_picoseconds_gets_the_addition_in_picoseconds():
    picoseconds = TINY.replace("1ns", "1ps").replace("0.0500:0.0600:0.0700", "50.0:60.0:70.0")
    stretched = sdf.stretch(picoseconds, {("u1", "A", "Y"): {"rise": 0.0123, "fall": 0.0}})

    assert "(IOPATH A Y (62.3:72.3:82.3) (0.0400:0.0450:0.0500))" in stretched
    assert sdf.read(stretched)["u1", "A", "Y"]["rise"] == pytest.approx((0.0623, 0.0723, 0.0823))
    assert sdf.read(TINY.replace("1ns", "10ps"))["u1", "A", "Y"]["rise"] == pytest.approx((0.0005, 0.0006, 0.0007))


def test_one_value_for_both_edges_is_split_when_the_edges_differ():
    single = TINY.replace("(0.0500:0.0600:0.0700) (0.0400:0.0450:0.0500)", "(0.0500:0.0600:0.0700)")
    stretched = sdf.stretch(single, {("u1", "A", "Y"): {"rise": 0.01}})

    assert "(IOPATH A Y (0.0600:0.0700:0.0800) (0.0500:0.0600:0.0700))" in stretched


@pytest.mark.parametrize("text, message", [
    (TINY[:-3], "never closed"),
    (TINY + ")", "closes no group"),
    (TINY.replace("0.0450", "0.0x50"), "is not a delay"),
    (TINY.replace("1ns", "3ns"), "TIMESCALE"),
    ("(CELL)", "DELAYFILE"),
])
def test_garbled_sdf_fails(text, message):
    with pytest.raises(ValueError, match=message):
        sdf.stretch(text, {("u1", "A", "Y"): {"rise": 0.01}})


def test_an_iopath_the_file_lacks_fails():
    with pytest.raises(sdf.SdfError, match="u2 A->Y"):
        sdf.stretch(TINY, {("u1", "A", "Y"): {"rise": 0.01}, ("u2", "A", "Y"): {"rise": 0.01}})
