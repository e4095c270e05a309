"""xschem leaves: each generated schematic netlists back to its leaf netlist."""

import filecmp
import glob
import os
import re
import stat
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "xschem", "sch_from_spice.py")
NETLIST = os.path.join(ROOT, "xschem", "netlist.sh")
SAMPLE = os.path.join(ROOT, "tests", "cases", "leaf_sample.spice")
LEAVES = sorted(glob.glob(os.path.join(ROOT, "leaves", "*.spice")))

JUNCTION = ("ad", "as", "pd", "ps", "nrd", "nrs")
SIZES = {"nfet_01v8": ("w", "l", "nf"), "nfet_01v8_lvt": ("w", "l", "nf"),
         "pfet_01v8": ("w", "l", "nf"), "pfet_01v8_lvt": ("w", "l", "nf"), "res_high_po": ("w", "l"),
         "cap_mim_m3_1": ("w", "l", "mf")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    m = re.fullmatch(r"([+-]?[\d.]+(?:e[+-]?\d+)?)(meg|[fpnumk])?\w*", text.strip("'"), re.I)
    assert m, f"not a number: {text}"
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def cards(path):
    """Ports of the (possibly commented) .subckt and the device cards, by name."""
    lines = []
    with open(path) as f:
        for line in f.read().splitlines():
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    ports, devices = None, {}
    for line in lines:
        if re.match(r"^(\*\*)?\.subckt\s", line, re.I):
            ports = line.split()[2:]
        elif line[:1] in ("X", "C"):
            words = re.split(r"\s+(?=\w+=)", line, maxsplit=1)
            params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", words[1] if len(words) > 1 else ""))
            head = words[0].split()
            devices[head[0]] = (head[1:], {k.lower(): v for k, v in params.items()})
    return ports, devices


def env_home(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    return dict(os.environ, HOME=str(home))


def run_netlist(leaf, tmp_path, env):
    cell = os.path.splitext(os.path.basename(leaf))[0]
    out = tmp_path / "out"
    env = dict(env, LEAVES=os.path.dirname(leaf), SCHDIR=str(tmp_path / "sch"), OUT=str(out))
    r = subprocess.run(["bash", NETLIST, cell], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=120)
    return r, out / f"{cell}.spice", out / f"{cell}.sub.spice"


@pytest.mark.parametrize("leaf", [SAMPLE] + LEAVES, ids=os.path.basename)
def test_round_trip(leaf, tmp_path):
    r, net, sub = run_netlist(leaf, tmp_path, env_home(tmp_path))
    assert r.returncode == 0, r.stderr
    want_ports, want = cards(leaf)
    got_ports, got = cards(net)
    with open(net) as f:
        assert re.search(r"^\*\*\.subckt ", f.read(), re.M), "top .subckt not commented"
    assert got_ports == want_ports
    assert cards(sub)[0] == want_ports
    with open(sub) as f:
        text = f.read()
    assert re.search(r"^\.subckt ", text, re.M) and re.search(r"^\.ends$", text, re.M)
    assert sorted(got) == sorted(want)
    for name, (head, params) in want.items():
        ghead, gparams = got[name]
        if name.startswith("C"):
            assert ghead[:2] == head[:2], name
            assert value(ghead[2]) == value(head[2]), name
            continue
        assert ghead == head, f"{name}: nets or model"
        model = head[-1].split("__", 1)[1]
        for key in SIZES[model]:
            assert value(gparams[key]) == value(params.get(key, "1")), f"{name}: {key}"
        assert gparams.get("m") == "1", name
        if "fet" in model:
            for key in JUNCTION:
                assert key in gparams and "W" in gparams[key], f"{name}: {key}"
                if key in params:
                    assert gparams[key] == params[key], f"{name}: {key}"


@pytest.mark.parametrize("leaf", LEAVES, ids=os.path.basename)
def test_committed_schematic_is_current(leaf, tmp_path):
    r = subprocess.run([sys.executable, GEN, leaf, str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    cell = os.path.splitext(os.path.basename(leaf))[0]
    for ext in ("sch", "sym"):
        committed = os.path.join(ROOT, "xschem", f"{cell}.{ext}")
        assert os.path.isfile(committed), f"xschem/{cell}.{ext} missing: run xschem/netlist.sh {cell}"
        assert filecmp.cmp(committed, tmp_path / f"{cell}.{ext}", shallow=False), \
            f"xschem/{cell}.{ext} is stale: run xschem/netlist.sh {cell}"


def bad_leaf(tmp_path, change):
    with open(SAMPLE) as f:
        text = f.read()
    text = change(text)
    leaves = tmp_path / "leaves"
    leaves.mkdir()
    path = leaves / "leaf_sample.spice"
    path.write_text(text)
    return str(path)


BAD = {
    "unknown model": (lambda t: t.replace("sky130_fd_pr__pfet_01v8 L=1", "nokit L=1", 1),
                      "unknown model 'nokit'"),
    "subcircuit instance": (lambda t: t.replace(".ends", "X9 out vss ota\n.ends"),
                            "unknown model 'ota'"),
    "continuation line": (lambda t: t.replace(" mult=1 m=1\n", "\n+ mult=1 m=1\n", 1),
                          "continuation line"),
    "m=2": (lambda t: t.replace("sd=0 mult=1 m=1\n* pmos", "sd=0 mult=1 m=2\n* pmos"),
            "m=2: only m=1"),
    "mult=2": (lambda t: t.replace("L=100 mult=1", "L=100 mult=2"), "mult=2: only mult=1"),
    "MF=2": (lambda t: t.replace("MF=1 m=1", "MF=2 m=1"), "MF=2"),
    "changed junction": (lambda t: t.replace("nrd='0.29 / W'", "nrd=0", 1), "nrd=0 differs"),
    "element": (lambda t: t.replace(".ends", "R9 out vss 1k\n.ends"), "not a kit device"),
    "name clash": (lambda t: t.replace("Cw1", "C1"), "C1 is 'C1' in xschem"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_leaf_fails(case, tmp_path):
    change, message = BAD[case]
    leaf = bad_leaf(tmp_path, change)
    out = tmp_path / "sch"
    out.mkdir()
    r = subprocess.run([sys.executable, GEN, leaf, str(out)], capture_output=True, text=True)
    assert r.returncode != 0
    assert message in r.stderr, r.stderr
    assert not os.listdir(out)
    r, net, _ = run_netlist(leaf, tmp_path, env_home(tmp_path))
    assert r.returncode != 0 and message in r.stderr, r.stderr
    assert not net.exists()


def test_missing_leaf_fails(tmp_path):
    r = subprocess.run([sys.executable, GEN, str(tmp_path / "nosuch.spice"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "no such leaf" in r.stderr
    r, net, _ = run_netlist(str(tmp_path / "nosuch.spice"), tmp_path, env_home(tmp_path))
    assert r.returncode != 0 and "nosuch.spice: no such leaf" in r.stderr
    assert not net.exists()


def test_xschem_writing_nothing_fails(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "xschem").write_text("#!/bin/sh\nexit 0\n")
    (fake / "xschem").chmod(stat.S_IRWXU)
    env = env_home(tmp_path)
    env["PATH"] = f"{fake}:{env['PATH']}"
    r, net, _ = run_netlist(SAMPLE, tmp_path, env)
    assert r.returncode != 0 and "wrote no netlist" in r.stderr, r.stderr


def test_check_sees_a_port_order_change(tmp_path):
    r, net, _ = run_netlist(SAMPLE, tmp_path, env_home(tmp_path))
    assert r.returncode == 0, r.stderr
    text = net.read_text().replace("vdd ibias out vss", "ibias vdd out vss", 1)
    net.write_text(text)
    r = subprocess.run([sys.executable, GEN, "--check", SAMPLE, str(net)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "ports ibias vdd out vss" in r.stderr, r.stderr
