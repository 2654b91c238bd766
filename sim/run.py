import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
SCHEMATIC = ROOT / "build/xschem/lna_core.spice"

# the corners of the specification, and their process, device and supply ends
CORNERS = {
    "typ": dict(process="tt", res="typ", cap="typ", hbt="typ", vdd=1.2, temp=27),
    "slow": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.08, temp=-40),
    "fast": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.32, temp=125),
}


class RunError(RuntimeError):
    pass


def header(process="tt", res="typ", cap="typ", hbt="typ", vdd=1.2, temp=27, seed=1, **params):
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{res}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}",
             f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
             f".lib {MODELS}/cornerDIO.lib dio_tt",
             f".option seed={seed}",
             f".temp {temp}",
             f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def included(text, folder, root):
    """The text with each include from under root written out in place, and every other include made
    absolute, so that edits of a bench's analysis reach the part that it shares with other benches."""

    def expand(match):
        path = (folder / match.group(2)).resolve()
        if not path.is_relative_to(root):
            return f"{match.group(1)} {path}"
        try:
            return included(path.read_text(), path.parent, root).rstrip("\n")
        except OSError as error:
            raise RunError(f"{path}: cannot read it ({error.strerror})") from None

    return re.sub(r"^(\.include)\s+(\S+)", expand, text, flags=re.M | re.I)


def bench_parts(bench):
    """A bench's title line, and its body with its own folder's includes inlined and the others absolute."""
    bench = Path(bench).resolve()
    title, _, body = bench.read_text().partition("\n")
    return title, included(body, bench.parent, bench.parent)


def overridden(text, params):
    """The deck with .param lines after its circuit, just ahead of .control or .end.

    ngspice keeps the last of two .param lines of one name wherever it is used, so these replace the
    defaults that a bench sets itself (benches/supply.spice sets iref), which a header's .param cannot."""
    if not params:
        return text
    lines = "".join(f".param {name}={value}\n" for name, value in params.items())
    match = re.search(r"^\.control\b", text, re.M | re.I) or re.search(r"^\.end\s*$", text, re.M | re.I)
    if not match:
        raise RunError("the deck has neither .control nor .end, so there is no place for " + lines.strip())
    return text[:match.start()] + lines + text[match.start():]


def deck(bench, netlist=SCHEMATIC, overrides=None, **corner):
    """A bench deck with the corner's models and the core netlist in front of its circuit, and
    overrides of the bench's own parameters after it."""
    title, body = bench_parts(bench)
    return f"{title}\n{header(**corner)}.include {Path(netlist).resolve()}\n{overridden(body, overrides)}"


def run(text, folder, name="run", timeout=1800):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder / name}.sp ran past {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode or re.search(r"^\s*error", output, re.I | re.M):
        raise RunError(f"{folder / name}.sp failed; see {folder / name}.log")
    return output


def printed(text, name):
    """The last 'name = value' that ngspice printed."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not values:
        raise RunError(f"no value of {name} in the ngspice output")
    return float(values[-1])
