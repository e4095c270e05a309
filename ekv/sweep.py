#!/usr/bin/env python3
import argparse
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

MODEL_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
DEFAULT_BUILD = Path(__file__).resolve().parent.parent / "build" / "ekv"

VG_STOP = 1.8
VG_STEP = 0.01


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    width: float
    length: float
    fingers: int

    @property
    def squares(self):
        return self.width / self.length


CORNERS = (
    Corner("tt", "tt", 1.8, 27.0),
    Corner("ss_cold", "ss", 1.62, -40.0),
    Corner("ss_hot", "ss", 1.62, 85.0),
    Corner("ff_hot", "ff", 1.98, 85.0),
)

# swept size, one a type
DEVICES = (
    Device("sky130_fd_pr__nfet_01v8", "n", 5.0, 1.0, 1),
    Device("sky130_fd_pr__nfet_01v8_lvt", "n", 5.0, 1.0, 1),
    Device("sky130_fd_pr__pfet_01v8", "p", 5.0, 1.0, 1),
)

JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


def thermal_voltage(temp_celsius):
    boltzmann = 1.380649e-23
    charge = 1.602176634e-19
    return boltzmann * (temp_celsius + 273.15) / charge


def short_name(device):
    return device.name.replace("sky130_fd_pr__", "")


def sweep_name(device, corner):
    return f"{short_name(device)}_{corner.name}"


def deck(device, corner, output):
    # current read at the source, so drain junction leakage stays out of it.
    # the pfet takes its gate and drain through reversed sources, so the sweep
    # variable is VBG and -i(vs) the mirrored, positive channel current
    if device.polarity == "n":
        sources = ["vg g 0 dc 0", f"vd d 0 dc {corner.vdd}", "vs s 0 dc 0"]
        current = "i(vs)"
    else:
        sources = ["vg 0 g dc 0", f"vd 0 d dc {corner.vdd}", "vs s 0 dc 0"]
        current = "-i(vs)"
    lines = [
        f"ekv sweep {short_name(device)} {corner.name}",
        f".lib {MODEL_LIBRARY} {corner.process}",
        f".temp {corner.temp:g}",
        ".option reltol=1e-5 abstol=1e-16",
        *sources,
        f"XM1 d g s 0 {device.name} L={device.length:g} W={device.width:g} nf={device.fingers} {JUNCTIONS}",
        ".control",
        "set num_threads=1",
        f"dc vg 0 {VG_STOP:g} {VG_STEP:g}",
        f"wrdata {output} {current}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    # wrdata rows: " VG  I "; anything else is refused
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such sweep file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    gate, current = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected two columns (VG, I), got {len(fields)}")
        try:
            gate.append(float(fields[0]))
            current.append(float(fields[1]))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not gate:
        raise ValueError(f"{path}: empty sweep file")
    return gate, current


def run_sweep(device, corner, build):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found on PATH")
    build.mkdir(parents=True, exist_ok=True)
    name = sweep_name(device, corner)
    output = build / f"{name}.txt"
    netlist = build / f"{name}.cir"
    log = build / f"{name}.log"
    if output.exists():
        output.unlink()
    netlist.write_text(deck(device, corner, output.name))
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", netlist.name], cwd=build,
                                stdout=stream, stderr=subprocess.STDOUT)
    expected = int(round(VG_STOP / VG_STEP)) + 1
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"ngspice failed on {netlist} (see {log})")
    gate, _ = read_sweep(output)
    if len(gate) != expected or not math.isclose(gate[-1], VG_STOP, abs_tol=1e-6):
        raise RuntimeError(f"{output}: {len(gate)} points, expected {expected} (see {log})")
    return output


def run_all(build=DEFAULT_BUILD, devices=DEVICES, corners=CORNERS):
    results = {}
    for corner in corners:
        for device in devices:
            results[(device, corner)] = run_sweep(device, corner, Path(build))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice ID(VG) sweeps of the wealdamp devices at each corner")
    parser.add_argument("--build", type=Path, default=DEFAULT_BUILD, help="folder for decks and results")
    args = parser.parse_args(argv)
    try:
        results = run_all(args.build)
    except (RuntimeError, ValueError) as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1
    for path in results.values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
