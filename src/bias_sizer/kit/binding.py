"""Kit binding: the only module that knows where IHP SG13G2 lives and how its corners are named.

Every ngspice run gets ``PDK=ihp-sg13g2`` and ``PDK_ROOT`` in its environment and a copy of the
kit's ``.spiceinit`` in its run folder (kit-notes: the machine's default ``PDK=sky130A`` loads no
OSDI models).
"""
from __future__ import annotations

import os
import shutil
from dataclasses import dataclass, field
from functools import lru_cache
from importlib import resources
from pathlib import Path

import yaml

PDK_NAME = "ihp-sg13g2"
# Appended to the copied .spiceinit of every run (see Kit.prepare_run_dir).
SPICEINIT_EXTRA = "* bias_sizer: one solver thread per ngspice process (the runner runs processes in parallel)\nset num_threads=1\n"
DEVICE_CLASSES = ("mos", "hbt", "res", "cap")


class ToolError(Exception):
    """A user-facing error: printed as one line by the CLI, exit code 2."""


@lru_cache(maxsize=1)
def corner_table() -> dict:
    """The corner names of every device class, from ``corners.yaml``."""
    text = resources.files(__package__).joinpath("corners.yaml").read_text()
    return yaml.safe_load(text)


@dataclass(frozen=True)
class Corner:
    """One process corner combination: a corner name per device class."""

    mos: str = "tt"
    hbt: str = "typ"
    res: str = "typ"
    cap: str = "typ"
    mismatch: bool = False

    def __post_init__(self):
        table = corner_table()
        for cls in DEVICE_CLASSES:
            value = getattr(self, cls)
            if value not in table[cls]["corners"]:
                raise ToolError(
                    f"unknown {cls} corner '{value}' (known: {', '.join(table[cls]['corners'])})")

    @property
    def name(self) -> str:
        """Short name such as ``tt/typ/typ`` (cap omitted when typical)."""
        parts = [self.mos, self.hbt, self.res]
        if self.cap != "typ":
            parts.append("cap" + self.cap)
        return "/".join(parts) + ("+mm" if self.mismatch else "")

    @classmethod
    def parse(cls, text: str) -> "Corner":
        """Parse ``mos/hbt/res[/cap]`` such as ``ss/wcs/bcs``; ``typ`` alone is the typical corner."""
        if text in ("typ", "tt"):
            return cls()
        mismatch = text.endswith("+mm")
        parts = text.removesuffix("+mm").split("/")
        if len(parts) not in (3, 4):
            raise ToolError(f"corner '{text}' must be mos/hbt/res[/cap], e.g. ss/wcs/bcs")
        cap = parts[3].removeprefix("cap") if len(parts) == 4 else "typ"
        return cls(parts[0], parts[1], parts[2], cap, mismatch)

    def lib_lines(self) -> list[str]:
        """The ``.lib`` lines that load this corner.

        With mismatch, only the ``*_mismatch`` sections: each is a complete model set of its corner
        plus per-instance mismatch, and loading the plain section too would define every model twice.
        """
        table = corner_table()
        lines = []
        for cls in DEVICE_CLASSES:
            entry = table[cls]
            section = entry["mismatch"] if self.mismatch else entry["section"]
            lines.append(f".lib {entry['lib']} {section.format(corner=getattr(self, cls))}")
        return lines


def all_process_corners(include_cap: bool = False) -> list[Corner]:
    """Every MOS x HBT x RES combination (45), optionally times CAP."""
    t = corner_table()
    caps = t["cap"]["corners"] if include_cap else ["typ"]
    return [Corner(m, h, r, c) for m in t["mos"]["corners"] for h in t["hbt"]["corners"]
            for r in t["res"]["corners"] for c in caps]


@dataclass(frozen=True)
class Kit:
    """Paths of the kit installation."""

    root: Path
    ngspice: str
    env: dict = field(default_factory=dict, compare=False, hash=False)

    @property
    def tech(self) -> Path:
        return self.root / "libs.tech"

    @property
    def spiceinit(self) -> Path:
        return self.tech / "ngspice" / ".spiceinit"

    @property
    def models(self) -> Path:
        return self.tech / "ngspice" / "models"

    @property
    def osdi(self) -> Path:
        return self.tech / "ngspice" / "osdi"

    @property
    def klayout_tech(self) -> Path:
        return self.tech / "klayout"

    def prepare_run_dir(self, run_dir: Path) -> None:
        """Copy the kit's ``.spiceinit`` into a run folder (ngspice reads it from the cwd), plus
        ``set num_threads=1``: the runner parallelises over processes, and ngspice's own device
        threads spin against each other when several runs share the cores (8 runs on 8 cores took
        80 s each instead of 2.5 s; measured in this project, see README)."""
        run_dir.mkdir(parents=True, exist_ok=True)
        text = Path(self.spiceinit).read_text()
        (run_dir / ".spiceinit").write_text(text.rstrip("\n") + "\n" + SPICEINIT_EXTRA)


@lru_cache(maxsize=1)
def find_kit() -> Kit:
    """Locate ``$PDK_ROOT/ihp-sg13g2`` and ngspice; raise :class:`ToolError` with one clear line."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    root = pdk_root / PDK_NAME
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise ToolError(f"IHP SG13G2 kit not found at {root} (set PDK_ROOT to the folder holding {PDK_NAME})")
    models = root / "libs.tech" / "ngspice" / "models"
    for lib in ("cornerMOSlv.lib", "cornerHBT.lib", "cornerRES.lib", "cornerCAP.lib"):
        if not (models / lib).is_file():
            raise ToolError(f"kit at {root} lacks {lib}")
    ngspice = os.environ.get("NGSPICE", shutil.which("ngspice") or "")
    if not ngspice or not Path(ngspice).exists():
        raise ToolError("ngspice not found on PATH (batch ngspice 45 is required)")
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root)
    env["PDK"] = PDK_NAME  # forced: the machine default (sky130A) loads no SG13G2 OSDI models
    return Kit(root=root, ngspice=ngspice, env=env)


def check_pdk_env(value: str | None) -> None:
    """Refuse an explicit ``--pdk`` other than ihp-sg13g2."""
    if value is not None and value != PDK_NAME:
        raise ToolError(f"PDK '{value}' is not supported: this tool targets {PDK_NAME} only")
