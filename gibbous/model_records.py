"""Model records: the 17-code transfer at each corner and the output over the supply range."""

import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

from gibbous import model, sweep

LIMITS = model.ROOT / "signoff" / "gibbous_cap.limits.toml"
RECORDS = model.ROOT / "build" / "model"
SUPPLIES = np.round(np.linspace(1.14, 1.26, 9), 4)
SUPPLY_CODES = (0, 8, 16)
BALANCE_CODE = 8


def corners(limits=LIMITS):
    with open(limits, "rb") as source:
        table = tomllib.load(source)
    found = {corner["name"]: float(corner["vdd"]) for corner in table.get("corner", [])}
    if not found:
        raise ValueError(f"{limits}: no corners")
    return found


def ideal_output(vdd, code, sensor_pf=model.SENSOR_PF):
    reference_pf = 2.8 + 0.05 * code
    return vdd / 2 - (sensor_pf - reference_pf) * (vdd / 2) / 1.2


def supply_ratio(supplies, outputs):
    """Least-squares slope of an output against VDD, in V/V."""
    slope, _ = np.polyfit(np.asarray(supplies, dtype=float), np.asarray(outputs, dtype=float), 1)
    return float(slope)


def corner_records(name, vdd, parameters, folder):
    points = [(vdd, code, model.SENSOR_PF) for code in range(sweep.CODES)]
    points += [(supply, code, model.SENSOR_PF) for supply in SUPPLIES for code in SUPPLY_CODES]
    held = model.run_model(parameters, points, folder)

    transfer = [{"corner": name, "vdd_v": vdd, "code": code, "vout_v": value,
                 "ideal_v": ideal_output(vdd, code), "error_mv": 1e3 * (value - ideal_output(vdd, code))}
                for (_, code, _), value in zip(points[:sweep.CODES], held[:sweep.CODES])]
    supply = [{"corner": name, "vdd_v": supply_vdd, "code": code, "vout_v": value,
               "vout_over_vdd": value / supply_vdd}
              for (supply_vdd, code, _), value in zip(points[sweep.CODES:], held[sweep.CODES:])]
    return transfer, supply


def summary(name, vdd, transfer, supply):
    figures = sweep.figures([row["vout_v"] for row in transfer], vdd)
    balance = [row for row in supply if row["code"] == BALANCE_CODE]
    ratio = supply_ratio([row["vdd_v"] for row in balance], [row["vout_v"] for row in balance])
    spread = [row["vout_over_vdd"] for row in balance]
    return (f"{name}: step error {figures['step_error_pct']:+.3f} %, INL {figures['inl_pct']:.4f} %, "
            f"code {BALANCE_CODE} at {1e3 * (transfer[BALANCE_CODE]['vout_v'] - vdd / 2):+.2f} mV from VDD/2, "
            f"supply ratio at code {BALANCE_CODE} {ratio:.4f} V/V "
            f"(VOUT/VDD {min(spread):.4f} to {max(spread):.4f})")


def write_csv(path, rows):
    with open(path, "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.9g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def main(arguments):
    if len(arguments) != 1:
        raise ValueError("usage: python3 -m gibbous.model_records SIGNOFF_OUT_FOLDER")
    runs = Path(arguments[0]) / "spec" / "model"
    parameters = {name: model.read_parameters(runs / name / "model_parameters.svh") for name in corners()}

    transfer_rows = []
    supply_rows = []
    lines = []
    for name, vdd in corners().items():
        folder = RECORDS / name
        folder.mkdir(parents=True, exist_ok=True)
        transfer, supply = corner_records(name, vdd, parameters[name], folder)
        transfer_rows += transfer
        supply_rows += supply
        lines.append(summary(name, vdd, transfer, supply))

    write_csv(RECORDS / "transfer.csv", transfer_rows)
    write_csv(RECORDS / "supply.csv", supply_rows)
    print("\n".join(lines))
    print(f"records in {RECORDS / 'transfer.csv'} and {RECORDS / 'supply.csv'}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
