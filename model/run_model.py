"""ALKIR model runs on a tone or DC input"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "alkir_sequencer.sv", ROOT / "model" / "alkir_adc.sv",
           ROOT / "model" / "alkir_run_tb.sv"]


class ModelError(RuntimeError):
    pass


def read_codes(path, conversions):
    """Codes and first-decision top-plate differences of a model run."""
    codes, differences = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"unreadable model output line: {line!r}")
        try:
            code, difference = int(words[0]), float(words[1])
        except ValueError:
            raise ModelError(f"unreadable model output line: {line!r}") from None
        if not 0 <= code <= 127:
            raise ModelError(f"code {code} out of range")
        codes.append(code)
        differences.append(difference)
    if len(codes) != conversions:
        raise ModelError(f"model run gave {len(codes)} codes, expected {conversions}")
    return codes, differences


def model_run(parameter_file, directory, amplitude_v=0.0, frequency_hz=1e6, dc_v=0.0,
              conversions=8, trim=16):
    """Run the clocked model in Icarus on vd(t) = dc + amplitude sin(2 pi f t)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    binary = directory / "alkir_run.vvp"
    output = directory / "model_codes.txt"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary)]
                           + [str(s) for s in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog failed: {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+parameters={parameter_file}",
                          f"+out={output}", f"+amplitude={amplitude_v!r}",
                          f"+frequency={frequency_hz!r}", f"+dc={dc_v!r}",
                          f"+conversions={conversions}", f"+trim={trim}"],
                         capture_output=True, text=True)
    (directory / "model_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "fatal" in (run.stdout + run.stderr).lower():
        raise ModelError(f"model run failed, see {directory / 'model_run.log'}")
    return read_codes(output, conversions)


def model_codes(parameter_file, directory, amplitude_v=0.3, frequency_hz=1.25e6, conversions=8):
    """Codes of conversions 1 to N on a tone, timed as the converter benches."""
    codes, _ = model_run(parameter_file, directory, amplitude_v=amplitude_v,
                         frequency_hz=frequency_hz, conversions=conversions)
    return codes
