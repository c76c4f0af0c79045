import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
NAMED_PARTS = {"pfdcp_in", "pfdcp_loop", "pfdcp_st", "pfdcp_win"}


def parts():
    """Every subcircuit that circuits/pfdcp.sp defines but the block itself: once pfdcp is drawn, none of
    them is left in signoff's netlist."""
    text = open(os.path.join(ROOT, "circuits", "pfdcp.sp")).read()
    names = {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    assert "pfdcp" in names, "circuits/pfdcp.sp defines no pfdcp"
    return (names - {"pfdcp"}) | NAMED_PARTS


def instance_lines(text):
    """SPICE instance lines (x...) of a deck, or of the deck strings in a bench's Python source, with
    continuation lines joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip().lstrip("f").strip("\"'").strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out = []
    for line in joined:
        line = re.split(r"\s;|\s\$\s", line)[0]
        if re.match(r"[xX]\S*\s", line):
            out.append(line)
    return out


def part_instances(text, names):
    """(line, subcircuit) for each instance of one of names; the subcircuit is the last word before any
    parameter, and a name also counts where a bench builds it into the line."""
    found = []
    for line in instance_lines(text):
        words = [w.strip("\"',)") for w in re.split(r"\s+(?:params:|\S+\s*=)", line)[0].split()]
        last = words[-1].lower() if words else ""
        hit = last if last in names else next((w.lower() for w in words[1:] if w.lower() in names), None)
        if hit:
            found.append((line, hit))
    return found


def bench_files():
    folder = os.path.join(ROOT, "benches")
    return sorted(f for f in os.listdir(folder) if f.endswith((".sp", ".py")))


@pytest.mark.parametrize("name", bench_files())
def test_bench_instantiates_pfdcp_whole(name):
    text = open(os.path.join(ROOT, "benches", name)).read()
    found = part_instances(text, parts())
    assert not found, f"benches/{name} instantiates pfdcp's parts: " + "; ".join(f"{p} in '{l[:80]}'" for l, p in found)


def test_check_catches_a_deck_of_a_part():
    text = open(os.path.join(ROOT, "tests", "cases", "pfdcp_part_deck.sp")).read()
    assert [p for _, p in part_instances(text, parts())] == ["pfdcp_st"]


def test_check_passes_the_whole_block():
    text = """xpfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vctrl vc1 ph_early ph_late slip_early slip_late vdd vss pfdcp"""
    assert part_instances(text, parts()) == []


def test_self_test_decks_are_as_their_generator_writes_them():
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "pfdcp_st_decks.py"), "--check"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def devices(text, name):
    body = re.search(rf"^\.subckt {name} (.*?)^\.ends", text, re.M | re.S)
    assert body, f"no {name}"
    lines = [line.split(";")[0].split() for line in body.group(1).splitlines()]
    return [line for line in lines if line and line[0][0] in "XxCcRr"]


# a deck that lists div must instantiate the whole divider, so the decks drive fb through their own copy
def decks_with_fb_stage():
    folder = os.path.join(ROOT, "benches")
    return [f for f in bench_files() if f.endswith(".sp")
            and re.search(r"^\.subckt div_fbout ", open(os.path.join(folder, f)).read(), re.M)]


def test_some_deck_copies_the_fb_stage():
    assert decks_with_fb_stage(), "no deck in benches/ holds a copy of div_fbout"


@pytest.mark.parametrize("name", decks_with_fb_stage())
def test_deck_copy_of_the_fb_stage_matches_the_divider(name):
    text = open(os.path.join(ROOT, "benches", name)).read()
    div = open(os.path.join(ROOT, "circuits", "div.sp")).read()
    assert devices(text, "div_fbout") == devices(div, "div_fbout")


# the benches take pfdcp from signoff's netlist or their cell list, never from its schematic
@pytest.mark.parametrize("name", bench_files())
def test_bench_does_not_read_pfdcp_schematic(name):
    text = open(os.path.join(ROOT, "benches", name)).read()
    assert not re.search(r"circuits/pfdcp\.sp|[\"']pfdcp\.sp[\"']", text), f"benches/{name} reads circuits/pfdcp.sp"
