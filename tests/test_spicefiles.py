"""Tests of the shared netlist reader: start cards and the drawn cell's instances."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import lane  # noqa: E402
import skew  # noqa: E402
import spicefiles as sf  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETS = {"inp", "outp", "xpair.xqp.t"}


# start cards against the deck's nets

def test_cards_that_fit_the_deck_pass():
    sf.check_start_cards([".nodeset v(inp)=1.6", ".ic v(xpair.xqp.t)=2.1", ".nodeset v(outp) = 2.2"], NETS, "f")


def test_card_on_a_net_the_deck_lost_is_named():
    cards = [".nodeset v(inp)=1.6", ".nodeset v(outp)=2.2", ".ic v(xpair.xqp.t)=2", ".ic v(xpair.xqold.t)=2"]
    with pytest.raises(sf.SpiceError, match=r"names 1 net.*xpair\.xqold\.t"):
        sf.check_start_cards(cards, NETS, "f")


def test_net_without_a_card_is_named():
    with pytest.raises(sf.SpiceError, match=r"misses 1 .*xpair\.xqp\.t"):
        sf.check_start_cards([".nodeset v(inp)=1.6", ".nodeset v(outp)=2.2"], NETS, "f")


def test_repeated_card_fails():
    cards = [".nodeset v(inp)=1.6", ".nodeset v(outp)=2.2", ".ic v(xpair.xqp.t)=2", ".nodeset v(inp)=1.5"]
    with pytest.raises(sf.SpiceError, match="inp more than once"):
        sf.check_start_cards(cards, NETS, "f")


@pytest.mark.parametrize("card", [".nodeset v(inp)", ".nodeset inp=1.6", ".nodeset v(inp,outp)=0.1", ".nodeset"])
def test_garbled_card_fails(card):
    with pytest.raises(sf.SpiceError, match="not a start card"):
        sf.check_start_cards([card, ".nodeset v(outp)=2.2", ".ic v(xpair.xqp.t)=2"], NETS, "f")


def test_ngspice_warnings_name_the_nets():
    log = (CASES / "ngspice_nonexistent.log").read_text()
    assert sf.nonexistent_nodes(log) == ["xdfea.xqmaster_hold_p3.t", "xlane.xdfeb.xqslave_track_p2.t"]
    assert sf.nonexistent_nodes("Circuit: * khuskewrx\nNo. of Data Rows : 1\n") == []
    with pytest.raises(sf.SpiceError, match=r"2 net.*xdfea\.xqmaster_hold_p3\.t"):
        sf.check_log_cards(log, "skew_raw.sp")


def copy_deck(tmp_path):
    path = tmp_path / "start_absent_net.sp"
    path.write_text((CASES / "start_absent_net.sp").read_text())
    return path


def test_lane_run_fails_on_a_card_ngspice_drops(tmp_path):
    path = copy_deck(tmp_path)
    with pytest.raises(lane.LaneError, match=r"xcell\.gone"):
        lane.run_ngspice(path, tmp_path / "run.log")
    assert "IC on non-existent node" in (tmp_path / "run.log").read_text()


def test_skew_run_fails_on_a_card_ngspice_drops(tmp_path):
    path = copy_deck(tmp_path)
    with pytest.raises(skew.SkewError, match=r"xcell\.gone"):
        skew.run_ngspice(path, tmp_path / "run.log")


def test_soa_run_fails_on_a_card_ngspice_drops():
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "soa.py"), str(CASES / "soa_ic_absent.sp")],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert done.stderr.startswith("soa: ") and "xone.gone" in done.stderr
    assert "vce_max_v" not in done.stdout


def test_lane_start_file_must_fit_the_deck(tmp_path):
    deck = (CASES / "lane_start_deck.sp").read_text()
    start = tmp_path / "lane_start.ic"
    start.write_text("* settled\n.ic v(a)=1\n.ic v(b)=2\n.ic v(xcell.tail)=3\n.ic v(xcell.xq1.t)=4\n")
    lane.check_start(deck, start)
    start.write_text(start.read_text() + ".ic v(xcell.xqold.t)=4\n")
    with pytest.raises(lane.LaneError, match=r"xcell\.xqold\.t"):
        lane.check_start(deck, start)
    with pytest.raises(lane.LaneError, match="cannot read"):
        lane.check_start(deck, tmp_path / "absent.ic")


# npn13G2 instances of the drawn cell

def count(case):
    return sf.instance_count(CASES / case, CASES / "drawn_schematic.sp", "dfe_half")


def test_equal_count_passes_with_renamed_devices():
    assert count("drawn_equal.sp") == ("dfe_half holds 5 npn13G2 instances in the simulated netlist and 5 in its "
                                       "schematic")
    assert [name for name, _ in sf.hbt_instances(CASES / "drawn_schematic.sp", "dfe_half")] == [
        "xqp", "xqp2", "xqn", "xqn2", "xfollow.xq"]


def test_one_fewer_fails():
    with pytest.raises(sf.SpiceError, match="4 npn13G2 instances in the simulated netlist and 5"):
        count("drawn_one_fewer.sp")


def test_merged_pair_counts_once_and_is_named():
    assert sf.hbt_instances(CASES / "drawn_merged.sp", "dfe_half")[0] == ("x0", 2.0)
    with pytest.raises(sf.SpiceError, match=r"4 npn13G2 .* and 5 .*drawn as one device: x0 \(2 devices\)"):
        count("drawn_merged.sp")


def test_multiplied_instance_is_reported_when_the_count_agrees():
    line = sf.instance_count(CASES / "drawn_equal.sp", CASES / "drawn_equal.sp", "ctle")
    assert line.endswith("drawn as one device: xq1 (2 devices), xq2 (2 devices)")


@pytest.mark.parametrize("case, message", [("drawn_no_cell.sp", "defines no subcircuit dfe_half"),
                                           ("drawn_garbled.sp", "nx=two is not a number"),
                                           ("drawn_absent.sp", "cannot read")])
def test_netlist_without_a_readable_cell_fails(case, message):
    with pytest.raises(sf.SpiceError, match=message):
        count(case)


def test_the_schematic_of_the_drawn_cell_reads():
    devices = sf.hbt_instances(ROOT / "blocks" / "dfe_half.sp", "dfe_half")
    assert len(devices) == 44 and all(number == 1 for _, number in devices)
