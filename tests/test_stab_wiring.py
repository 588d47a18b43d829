import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from chain import MACRO  # noqa: E402

TOP = ROOT / "cells/txfilter.spice"
STAB = ROOT / "benches/stab.sp"

# node count by element letter; x is every token before its cell name
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}


class WiringError(Exception):
    pass


def statements(path, deck=False):
    """Element and dot lines of a SPICE file, lower case, continuations joined, comments dropped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    lines = []
    control = False
    text = path.read_text(errors="replace").splitlines()
    # a deck's first line is its title
    for raw in text[1:] if deck else text:
        text = raw.split("$")[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith(".control"):
            control = True
        if control:
            control = not text.startswith(".endc")
            continue
        if text.startswith("+"):
            if not lines:
                raise WiringError(f"{path}: continuation with nothing to continue")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def element(line):
    """(name, nodes, rest) of one element line."""
    tokens = line.split()
    kind = tokens[0][0]
    if kind == "x":
        plain = [index for index, token in enumerate(tokens) if "=" not in token]
        if len(plain) < 3:
            raise WiringError(f"instance without nodes or cell: {line}")
        count = plain[-1] - 1
    elif kind in NODES:
        count = NODES[kind]
    else:
        raise WiringError(f"element of an unknown kind: {line}")
    if len(tokens) < count + 2:
        raise WiringError(f"too few fields: {line}")
    return tokens[0], tuple(tokens[1:count + 1]), tuple(tokens[count + 1:])


def top_wiring(path, name="txfilter"):
    """(ports, {instance: (nodes, rest)}) of one subcircuit."""
    ports, body, inside = None, {}, False
    for line in statements(path):
        tokens = line.split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            ports, inside = tokens[2:], True
        elif inside and tokens[0] == ".ends":
            inside = False
            break
        elif inside and not tokens[0].startswith("."):
            key, nodes, rest = element(line)
            if key in body:
                raise WiringError(f"{path}: {key} placed twice")
            body[key] = (nodes, rest)
    if ports is None or inside or not body:
        raise WiringError(f"{path}: no complete subcircuit {name}")
    return ports, body


def zero_dc(rest):
    """True for a source whose DC value is zero, as in 'dc 0 ac 1'."""
    if rest[:1] == ("dc",):
        rest = rest[1:]
    try:
        return float(rest[0]) == 0
    except (IndexError, ValueError):
        return False


def compare(top_path, bench_path, macro=MACRO):
    """Every difference between the top's wiring and the bench's copy beyond its loop cuts."""
    ports, top = top_wiring(top_path)
    fixture = macro.lower().split()[1:-1]
    if len(fixture) != len(ports):
        raise WiringError("the fixture places the macro with a different port count")
    outside = dict(zip(ports, fixture))
    expected = {key: (tuple(outside.get(node, node) for node in nodes), rest) for key, (nodes, rest) in top.items()}
    known = {node for nodes, _ in expected.values() for node in nodes}

    copy, sources = {}, []
    for line in statements(bench_path, deck=True):
        if line.startswith("."):
            continue
        key, nodes, rest = element(line)
        if key in copy or key in [source[0] for source in sources]:
            raise WiringError(f"{bench_path}: {key} placed twice")
        if key[0] == "x":
            copy[key] = (nodes, rest)
        else:
            sources.append((key, nodes, rest))
    if not copy:
        raise WiringError(f"{bench_path}: no instances")

    used = {node for nodes, _ in copy.values() for node in nodes}
    renamed = used - known
    differences = []
    aliases = {}
    for key, nodes, rest in sources:
        inner = [node for node in nodes if node in used and node != "0"]
        if not inner:
            continue
        if key[0] not in "vi" or not zero_dc(rest):
            differences.append(f"{key} is not a loop cut but touches the copy at {', '.join(inner)}")
            continue
        new = [node for node in nodes if node in renamed]
        if key[0] == "i" and new:
            differences.append(f"{key} injects into the renamed net {new[0]}")
        if key[0] == "v":
            if len(new) != 1 or sum(node in known for node in nodes) != 1:
                differences.append(f"{key} does not join one renamed net to one net of the top")
            elif new[0] in aliases:
                differences.append(f"{new[0]} is cut twice")
            else:
                aliases[new[0]] = next(node for node in nodes if node in known)
    for node in sorted(renamed - set(aliases)):
        differences.append(f"net {node} is not in the top and no cut source joins it to one")

    for key in sorted(set(expected) | set(copy)):
        if key not in copy:
            differences.append(f"{key} is missing from the copy")
        elif key not in expected:
            differences.append(f"{key} is not in the top")
        else:
            nodes, rest = copy[key]
            restored = (tuple(aliases.get(node, node) for node in nodes), rest)
            if restored != expected[key]:
                differences.append(f"{key}: top {expected[key]}, copy {restored}")
    return differences


def test_stab_copy_matches_top():
    assert compare(TOP, STAB) == []


def write(path, text):
    path.write_text(text)
    return path


@pytest.fixture
def pair(tmp_path):
    top = write(tmp_path / "top.spice", TOP.read_text())
    stab = write(tmp_path / "stab.sp", STAB.read_text())
    return top, stab


def test_changed_node_in_top(pair):
    top, stab = pair
    write(top, top.read_text().replace("xcmfb vdda vss vip vin xp xn cms", "xcmfb vdda vss vip vin xp xn vcm"))
    assert any("xcmfb" in line for line in compare(top, stab))


def test_instance_added_to_top(pair):
    top, stab = pair
    write(top, top.read_text().replace(".ends txfilter", "xspare vdda vss vcm cmfb_spare\n.ends txfilter"))
    assert compare(top, stab) == ["xspare is missing from the copy"]


def test_instance_dropped_from_copy(pair):
    top, stab = pair
    text = stab.read_text()
    write(stab, "\n".join(line for line in text.splitlines() if not line.startswith("xls_t3")))
    assert compare(top, stab) == ["xls_t3 is missing from the copy"]


def test_swapped_nodes_in_copy(pair):
    top, stab = pair
    write(stab, stab.read_text().replace("xmirror_n vdda 0 inn bn bfbn vin vcm", "xmirror_n vdda 0 inn bn bfbn vcm vin"))
    assert any("xmirror_n" in line for line in compare(top, stab))


def test_cut_that_is_not_a_zero_source(pair):
    top, stab = pair
    write(stab, stab.read_text().replace("vcm_loop cms_in cms dc 0 ac 0", "rcm_loop cms_in cms 1"))
    found = compare(top, stab)
    assert any("rcm_loop" in line for line in found)
    assert any("cms_in" in line for line in found)


def test_source_with_a_dc_offset(pair):
    top, stab = pair
    write(stab, stab.read_text().replace("vmir_p bfbp bp dc 0 ac 0", "vmir_p bfbp bp dc 1m ac 0"))
    assert any("vmir_p" in line for line in compare(top, stab))


def test_extra_load_on_an_inner_net(pair):
    top, stab = pair
    write(stab, stab.read_text() + "\ncload vip 0 1p\n")
    assert any("cload" in line for line in compare(top, stab))


def test_missing_files(tmp_path, pair):
    top, stab = pair
    with pytest.raises(WiringError):
        compare(tmp_path / "none.spice", stab)
    with pytest.raises(WiringError):
        compare(top, tmp_path / "none.sp")


def test_garbled_files(pair):
    top, stab = pair
    text = top.read_text()
    write(top, text.replace(".ends txfilter", ""))
    with pytest.raises(WiringError):
        compare(top, stab)
    write(top, text.replace("xbias vdda vss", "qbias vdda vss"))
    with pytest.raises(WiringError):
        compare(top, stab)
    write(top, "\x00\x01 binary\n")
    with pytest.raises(WiringError):
        compare(top, stab)
    write(top, text)
    write(stab, "title only\n")
    with pytest.raises(WiringError):
        compare(top, stab)
