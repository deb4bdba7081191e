import re
from pathlib import Path

from model.blocks import ROOT, environment, expand, run_ngspice
from model.converter import Converter
from model.parameters import VCM
from model.sweeps import SIXTEENTHS, constant

BENCH = ROOT / "benches" / "conv_p350.sp"
CONTROLLER_BUILD = ROOT / "build" / "taper_slope_ctrl.vvp"
INPUT_V = 0.35

PRINTED = re.compile(r"^(code_counts|error_counts|over)\s*=\s*(\S+)")


class AgreementError(RuntimeError):
    pass


def model_counts(converter: Converter):
    """The model's fast-range code for the transistor bench's input, with the controller's defaults."""
    code, over = converter.result("fast", constant(VCM + INPUT_V))
    if over:
        raise AgreementError("the model read OVER at +0.35 V")
    return code / SIXTEENTHS


def transistor_deck(folder, header, netlist):
    lines = expand(BENCH)
    if lines[-1].strip().lower() != ".end":
        raise AgreementError(f"{BENCH.name} does not end with .end")
    # ngspice lowers the case of a path in sim_args, so the controller is linked into the run folder
    controller = Path(folder) / CONTROLLER_BUILD.name
    if not CONTROLLER_BUILD.is_file():
        raise AgreementError(f"{CONTROLLER_BUILD} is missing; run make build")
    if not controller.exists():
        controller.symlink_to(CONTROLLER_BUILD)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]])
    sim_args = f'"$ROOT/build/{CONTROLLER_BUILD.name}"'
    if text.count(sim_args) != 1:
        raise AgreementError(f"expected the controller once as {sim_args} in {BENCH.name}")
    text = text.replace(sim_args, f'"{CONTROLLER_BUILD.name}"').replace("$ROOT", str(ROOT))
    deck = Path(folder) / "conversion.cir"
    deck.write_text(text + "\n")
    return deck


def transistor_counts(env=None, timeout=1800):
    """Code of one fast conversion of +0.35 V on transistors, the deck of the conversion bench."""
    env = env or environment()
    folder = Path(env["SIGNOFF_DIR"])
    deck = transistor_deck(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    log = run_ngspice(deck, "the transistor conversion", timeout)
    printed = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            printed[match.group(1)] = float(match.group(2))
    missing = [name for name in ("code_counts", "over") if name not in printed]
    if missing:
        raise AgreementError(f"the transistor conversion printed no {', '.join(missing)}")
    if printed["over"] != 0:
        raise AgreementError("the transistor conversion read OVER at +0.35 V")
    return printed["code_counts"]
