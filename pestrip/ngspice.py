"""Running ngspice from the project's command benches and its fit.

Inside a sign-off command bench the tool gives the corner's models ($SIGNOFF_HEADER), the cells'
netlists ($SIGNOFF_NETLIST), a run folder ($SIGNOFF_DIR) and ngspice's start-up file.  Outside it
(the stripe fit, run by a designer) `Corner.typical()` writes the same kind of header for the
typical corner from the kit.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                    r"timestep too small|no such command|unable to open|undefined parameter|"
                    r"could not find a valid modelname", re.I)


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_env(cls) -> "Corner":
        """The corner of a sign-off command bench; fails outside one."""
        need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [n for n in need if not os.environ.get(n)]
        if missing:
            raise RuntimeError(f"not in a sign-off command bench: {', '.join(missing)} unset")
        e = os.environ
        return cls(e["SIGNOFF_CORNER"], float(e["SIGNOFF_VDD"]), float(e["SIGNOFF_TEMP"]),
                   Path(e["SIGNOFF_HEADER"]), Path(e["SIGNOFF_NETLIST"]), Path(e["SIGNOFF_DIR"]))

    @classmethod
    def typical(cls, folder: Path, netlists: list[Path]) -> "Corner":
        """tt, 1.2 V, 27 C from the kit's libraries, for the fit outside the sign-off."""
        return cls.from_kit("typical", "tt", 1.2, 27.0, folder, netlists)

    @classmethod
    def from_kit(cls, name: str, process: str, vdd: float, temp: float, folder: Path,
                 netlists: list[Path], passives: str | None = None) -> "Corner":
        """A corner written from the kit's libraries, outside the sign-off (the make targets'
        sweeps): MOS section `process`; resistors and capacitors at their worst case with ss,
        their best case with ff and typical with tt, as the locked corners pair them, unless
        `passives` (typ, wcs or bcs) names another."""
        passive = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
        if process not in passive:
            raise ValueError(f"process {process!r}: one of {sorted(passive)}")
        if passives is not None:
            if passives not in ("typ", "wcs", "bcs"):
                raise ValueError(f"passives {passives!r}: one of typ, wcs, bcs")
            passive = {process: passives}
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        models = kit / "libs.tech/ngspice/models"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text("\n".join([
            f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{passive[process]}",
            f".lib {models}/cornerCAP.lib cap_{passive[process]}",
            f".temp {temp:g}", f".param vdd={vdd:g}", ""]))
        netlist = folder / "cells.spice"
        stdcells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        netlist.write_text("".join(Path(p).read_text() for p in [*netlists, stdcells]))
        osdi = sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))
        (folder / ".spiceinit").write_text("".join(f"osdi {p}\n" for p in osdi))
        return cls(name, vdd, temp, header, netlist, folder)


# The core as the make targets outside the sign-off simulate it, as the sign-off does: the drawn
# core's extraction, capacitance only, its fingers joined (make netlists).
CORE_NETLIST = ROOT / "build/extracted/core_merged.spice"
CORE_LEAVES = ("gain_cell", "tail_dac", "tank_cap", "switch_array")


def local_netlists() -> list[Path]:
    """Every cell's netlist for a run outside the sign-off: the xschem leaves that are not inside
    the core, then the core.  Fails when make netlists has not run."""
    leaves = [p for p in sorted((ROOT / "build/xschem").glob("*.spice"))
              if p.stem not in CORE_LEAVES]
    if not leaves or not CORE_NETLIST.exists():
        raise RuntimeError("netlists missing in build/xschem or build/extracted "
                           "(run make netlists)")
    return leaves + [CORE_NETLIST]


def at_tester(corner: Corner, vdd: float = 1.2, temp: float = 27.0) -> Corner:
    """The same process (and mismatch draw) at the tester's supply and temperature.

    Writes a copy of the corner's header with its `.temp` and `.param vdd` lines replaced; fails
    unless each stands in the header exactly once.
    """
    lines = corner.header.read_text().splitlines()
    temp_at = [i for i, ln in enumerate(lines) if re.match(r"^\s*\.temp\b", ln, re.I)]
    vdd_at = [i for i, ln in enumerate(lines) if re.match(r"^\s*\.param\s+vdd\s*=", ln, re.I)]
    if len(temp_at) != 1 or len(vdd_at) != 1:
        raise RuntimeError(f"header {corner.header}: need one .temp and one .param vdd line, "
                           f"found {len(temp_at)} and {len(vdd_at)}")
    lines[temp_at[0]] = f".temp {temp:g}"
    lines[vdd_at[0]] = f".param vdd={vdd:g}"
    header = corner.folder / "header_tester.spice"
    header.write_text("\n".join(lines) + "\n")
    return Corner(f"{corner.name}@tester", vdd, temp, header, corner.netlist, corner.folder)


_INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.I)


def deck_body(path: Path, _depth: int = 0) -> str:
    """A project deck without its title line, with `.include $ROOT/...` inlined and $ROOT
    replaced by the project's root (as the sign-off does for plain decks)."""
    if _depth > 8:
        raise RuntimeError(f"includes nested too deep at {path}")
    text = Path(path).read_text().splitlines()
    if _depth == 0:
        text = text[1:]
    out = []
    for line in text:
        m = _INCLUDE.match(line)
        if m:
            out.append(deck_body(ROOT / m.group(1), _depth + 1))
        elif line.strip().lower() == ".end":
            continue
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out)


_SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)("\s*\])', re.I)


def local_cosim(body: str, folder: Path) -> str:
    """Copies each d_cosim program into the run folder under a lower-case relative name.

    ngspice folds a .model line to lower case, quotes too, so a path with capitals (a temporary
    folder's, say) would not open; the sign-off copies its decks' programs the same way.
    """
    def copy(m: re.Match) -> str:
        src = Path(m.group(2))
        if not src.is_file():
            raise RuntimeError(f"d_cosim program {src} is missing (run make netlists)")
        dst = folder / f"cosim_{src.stem.lower()}.vvp"
        shutil.copyfile(src, dst)
        return f"{m.group(1)}./{dst.name}{m.group(3)}"
    return _SIM_ARGS.sub(copy, body)


def _write(corner: Corner, name: str, body: str) -> Path:
    """Writes one deck (title, header, cells, body) into the run folder."""
    deck = corner.folder / f"{name}.sp"
    body = local_cosim(body, corner.folder)
    deck.write_text(f"{name}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
    return deck


def _start(corner: Corner, deck: Path) -> subprocess.Popen:
    env = dict(os.environ)
    if (corner.folder / ".spiceinit").exists():
        env["SPICE_USERINIT_DIR"] = str(corner.folder)
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def _finish(corner: Corner, name: str, proc: subprocess.Popen,
            expect_values: bool) -> dict[str, float]:
    """Waits for one ngspice run (no time limit: a loaded machine is slower, never failed) and
    returns its printed `name = number` lines; fails on an ngspice error, a non-zero exit or
    (unless expect_values is False: a deck that only writes data) a deck that printed nothing."""
    log, _ = proc.communicate()
    (corner.folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if _ERROR.search(line)]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice {name} failed (exit {proc.returncode}): {bad[:3]}")
    values = printed_values(log)
    if expect_values and not values:
        raise RuntimeError(f"ngspice {name} printed no figure")
    return values


def printed_values(log: str) -> dict[str, float]:
    """The `name = number` lines of an ngspice log, names in lower case."""
    values = {}
    for line in log.splitlines():
        m = _VALUE.match(line)
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return values


def run(corner: Corner, name: str, body: str, expect_values: bool = True) -> dict[str, float]:
    """Runs one deck (title, header, cells, body) and returns its printed figures."""
    return run_side_by_side([(corner, name, body)], expect_values)[0]


def run_side_by_side(jobs: list[tuple[Corner, str, str]],
                     expect_values: bool = True) -> list[dict[str, float]]:
    """Runs several decks as parallel ngspice processes (one thread each) and returns each one's
    printed figures, in order; every deck is written before any starts."""
    decks = [(corner, name, _write(corner, name, body)) for corner, name, body in jobs]
    procs = [(corner, name, _start(corner, deck)) for corner, name, deck in decks]
    results, errors = [], []
    for corner, name, proc in procs:
        try:
            results.append(_finish(corner, name, proc, expect_values))
        except RuntimeError as err:
            errors.append(str(err))
    if errors:
        raise RuntimeError("; ".join(errors))
    return results
