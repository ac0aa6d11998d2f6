# ==============================================================================
# bench.py  Channel model against the transistors on CDS gain
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import waveform
from model import extract

ROOT = Path(__file__).resolve().parent.parent

# Signoff's netlist holds the OTA alone. The block decks include the cells that
# they need, as ota_ac does, and the channel's fixture includes none.
CHANNEL_CELLS = ["levra_pixel", "levra_colsrc", "levra_bias", "levra_tgate", "levra_driver",
                 "levra_vocm_filter", "levra_azdrv"]

# step and read times of benches/cds_gain.sp (trow + 3.5 us, trow + 6.0 us)
STEP_TIME = 4.0e-6
READ_TIME = 6.5e-6

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open|Undefined parameter", re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(ure)?\b.*failed", re.M | re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}; the bench runs under signoff")
    return {name: os.environ[name] for name in names}


def inline(path):
    """Lines of a project deck with its includes, which name files from the project's root, written out."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and not os.path.isabs(words[1]):
            lines += inline(words[1].strip('"'))
        else:
            lines.append(line)
    return lines


def compose(folder, name, deck, cells, header, netlist, control=()):
    """Write a deck that signoff's netlist and header complete.

    The header goes last because it holds the corner's .param lines, which must
    override the deck's own defaults. The deck's .end is dropped, and its
    includes are written out so that the run can stay in its own folder.
    """
    lines = [f"* {name} at {os.environ['SIGNOFF_CORNER']}, written by model/bench.py from {deck}"]
    lines += [f".include {ROOT / 'cells' / cell}.sp" for cell in cells]
    lines += [f".include {netlist}"]
    lines += [line for line in inline(deck) if line.split()[:1] != [".end"]]
    lines += list(control)
    lines += [f".include {header}", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(command, folder, log_name):
    """Run a simulator in the bench's folder and return its log, failing on any error."""
    log_path = Path(folder) / log_name
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}; see {log_path}")
    error = ERROR.search(result.stdout) or FAILED_MEASURE.search(result.stdout)
    if error:
        raise BenchError(f"{log_path}: {error.group(0).strip()}")
    return result.stdout


def figure(text, name, source):
    values = [value for key, value in FIGURE.findall(text) if key == name]
    if len(values) != 1:
        raise BenchError(f"{source}: expected one '{name} = ...' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{source}: '{name} = {values[0]}' is not a number") from None


def spice(folder, name, deck, cells, env, control=()):
    path = compose(folder, name, deck, cells, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], control)
    return run(["ngspice", "-b", str(path)], folder, f"{name}.log")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])

    # OTA static transfer, the ota_ac servo at nine output levels
    transfer = extract.transfer(spice(folder, "transfer", "benches/ota_transfer.sp", [], env))

    # each side's capacitor ratios
    ratios = extract.capacitor_ratios(spice(folder, "caps", "benches/cds_caps.sp", [], env))

    # transistors on the cds_gain stimulus, and the settling fit from their output
    # Quit after the control block, because batch mode would run the transient again.
    control = [".control", "set num_threads=1", "run", "wrdata cds_gain_out.txt v(outp,outn)", "quit", ".endc"]
    log = spice(folder, "cds_gain", "benches/cds_gain.sp", CHANNEL_CELLS, env, control)
    transistor_gain = figure(log, "gain", folder / "cds_gain.log")
    try:
        time, (output,) = waveform.load(folder / "cds_gain_out.txt")
    except ValueError as error:
        raise BenchError(str(error)) from None
    tau, slew = extract.settling(time, output, STEP_TIME, READ_TIME)

    # model in Icarus on the same stimulus
    parameters = folder / "model_parameters.txt"
    extract.write_parameters(parameters, env["SIGNOFF_CORNER"], ratios, transfer, tau, slew)
    program = folder / "cds_gain_model.vvp"
    run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model/levra_channel.sv"),
         str(ROOT / "benches/cds_gain_model.sv")], folder, "iverilog.log")
    log = run(["vvp", "-n", str(program), f"+levra_params={parameters}"], folder, "cds_gain_model.log")
    model_gain = figure(log, "gain", folder / "cds_gain_model.log")

    error_pct = 100 * abs(model_gain - transistor_gain) / transistor_gain
    print(f"cs_cf_sig = {ratios['cs_cf_sig']:.6f}")
    print(f"cs_cf_ref = {ratios['cs_cf_ref']:.6f}")
    print(f"cin_cf_sig = {ratios['cin_cf_sig']:.6f}")
    print(f"cin_cf_ref = {ratios['cin_cf_ref']:.6f}")
    print(f"tau_ns = {tau * 1e9:.2f}")
    print(f"slew_v_per_us = {slew * 1e-6:.3f}")
    print(f"model_gain = {model_gain:.6f}")
    print(f"transistor_gain = {transistor_gain:.6f}")
    print(f"gain_error_pct = {error_pct:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
