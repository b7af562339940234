import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar import blocks  # noqa: E402
from alpsar.endpoint import endpoint_error  # noqa: E402
from alpsar.model import convert_model, from_blocks, noiseless  # noqa: E402
from alpsar.record import CHANNELS, NAMES, conversions, read_wrdata  # noqa: E402
from alpsar.search import ideal_code  # noqa: E402
from alpsar.spice import expand_deck, run_ngspice  # noqa: E402
from benches.codes_post import LSB  # noqa: E402

COUNT = 8
EXPECTED_CHANNELS = [k % CHANNELS for k in range(COUNT)]  # scan high from reset
SEED = 1  # noise draws of the model
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|unknown subckt|could not find", re.I | re.M)


def write_deck(folder, header, netlist):
    lines = ["alpsar dc inputs across full scale through every special path of the search",
             f'.include "{header}"', f'.include "{netlist}"', expand_deck(ROOT, "benches/dc.sp", folder)]
    deck = folder / "dc.sp"
    deck.write_text("\n".join(lines))
    return deck


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # CONVERTER ON TRANSISTORS
    deck = write_deck(folder, header, netlist)
    _, seconds = run_ngspice(deck, "dc.log", LOG_ERROR)
    print(f"converter run took {seconds:.0f} s", file=sys.stderr)
    result = conversions(read_wrdata(folder / "record.txt", NAMES), vdd, LSB)
    if len(result) != COUNT:
        raise ValueError(f"{len(result)} conversions in the record, {COUNT} expected")
    inputs = [x for x, *_ in result]
    codes = [code for _, code, *_ in result]
    channels = [channel for *_, channel in result]

    # MODEL AT THIS CORNER
    array = blocks.array_capacitances(folder, header, netlist)
    settling = blocks.settling(folder, header, netlist, vdd)
    # The model converts in fast mode, so the comparator's slow mode is not run.
    preamp = blocks.preamp(folder, header, netlist, vdd, modes=("fast",))
    latch = blocks.latch_noise(folder, header, netlist, vdd, modes=("fast",))
    parameters = from_blocks(array, settling, temperature, preamp, latch)
    # The transient has no noise, so it is compared with the model without its noise sources.
    model = convert_model(noiseless(parameters), inputs)
    noisy = convert_model(parameters, inputs, seed=SEED)

    with open(folder / "dc_codes.csv", "w") as table:
        table.write("input_lsb,channel,code,model_code,model_noisy_code\n")
        table.writelines(f"{x:.4f},{channel},{code},{modelled},{drawn}\n"
                         for x, channel, code, modelled, drawn in zip(inputs, channels, codes, model, noisy))
    for k, (x, channel, code, modelled, drawn) in enumerate(zip(inputs, channels, codes, model, noisy), 1):
        print(f"input_{k}_lsb = {x:.3f}")
        print(f"channel_{k} = {channel}")
        print(f"code_{k} = {code}")
        print(f"model_code_{k} = {modelled}")
        print(f"model_noisy_code_{k} = {drawn}")
    print(f"conversions = {len(codes)}")
    print(f"ideal_err_lsb = {max(abs(code - int(ideal_code(x))) for x, code in zip(inputs, codes))}")
    print(f"endpoint_err_lsb = {endpoint_error(inputs, codes):.3f}")
    print(f"model_diff_lsb = {max(abs(int(a) - int(b)) for a, b in zip(codes, model))}")
    check_channels(channels)


def check_channels(channels):
    """Every code must come from the channel that the scan gives its conversion."""
    for k, (channel, expected) in enumerate(zip(channels, EXPECTED_CHANNELS), 1):
        if channel != expected:
            raise ValueError(f"code {k} comes from channel {channel}, channel {expected} expected")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"dc: {error}")
