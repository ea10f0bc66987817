"""Writes bench/logic/table_tt.json, the LO frequency per band and code that the
logic bench's oscillator runs on.

From the model: with --from-model, the table of the model.json that the model
bench (model/model_bench.py) writes in its run folder, at tt without mismatch.

Synthetic, until then: f = 1/(2*pi*sqrt(L*(C0 + code*Cu))) per band, one unit capacitance Cu
for both bands, and L and C0 of each band set so that codes 1 and 30 fall on the
extracted core's band ends at tt in the README's results (low band 1.989 and
1.577 GHz, high band 2.649 and 2.201 GHz). The logic bench needs a monotonic
table with the design's steps, not the design's exact frequencies.

    python3 bench/logic/make_table.py [--from-model RUN/model.json] [--out FILE]
"""

import argparse

import json
import math
import sys
from pathlib import Path

UNIT_F = 10e-15                  # Cu: one bank unit, on
ENDS_HZ = {                      # codes 1 and 30, extracted core at tt
    0: (1.989e9, 1.577e9),
    1: (2.649e9, 2.201e9),
}


def band_table(f_code1, f_code30, unit_f=UNIT_F):
    """32 frequencies in Hz: the L and C0 that put codes 1 and 30 on f_code1 and f_code30."""
    # (f1/f30)^2 = (C0 + 30 Cu)/(C0 + Cu)
    ratio = (f_code1 / f_code30) ** 2
    fixed_f = unit_f * (30.0 - ratio) / (ratio - 1.0)
    inductance_h = 1.0 / ((2.0 * math.pi * f_code1) ** 2 * (fixed_f + unit_f))
    return [1.0 / (2.0 * math.pi * math.sqrt(inductance_h * (fixed_f + code * unit_f))) for code in range(32)]


def from_model(path):
    """{band: 32 frequencies} from a model run's model.json, which must be at tt."""
    data = json.loads(Path(path).read_text())
    if data.get("corner") != "tt":
        raise SystemExit(f"{path} is of corner {data.get('corner')!r}, not tt")
    return {0: data["bands"]["low"]["f_hz"], 1: data["bands"]["high"]["f_hz"]}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--from-model", help="model.json of a model bench run at tt")
    parser.add_argument("--out", default=str(Path(__file__).with_name("table_tt.json")))
    args = parser.parse_args(argv[1:])
    if args.from_model:
        bands = from_model(args.from_model)
        source = "the model's table at tt (model.json of model/model_bench.py, sample without mismatch)"
    else:
        bands = {band: band_table(*ends) for band, ends in ENDS_HZ.items()}
        source = ("synthetic: f = 1/(2 pi sqrt(L (C0 + code Cu))) per band, codes 1 and 30 on the "
                  "extracted core's band ends at tt (README results); not the model's table")
    table = {
        "generated": "by bench/logic/make_table.py; do not edit",
        "source": source,
        "corner": "tt",
        "freqs_hz": {str(band): [round(float(f), 1) for f in bands[band]] for band in (0, 1)},
    }
    if any(len(values) != 32 for values in table["freqs_hz"].values()):
        raise SystemExit("a band's table does not hold 32 frequencies")
    Path(args.out).write_text(json.dumps(table, indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv)
