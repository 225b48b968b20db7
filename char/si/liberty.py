#!/usr/bin/env python3
"""Liberty of the SI inverter slices, from the measurements si_char.py made on
the extracted netlists (build/char_si/ext/results.json).

Timing: the delay of one stage in a ring of 11 extracted stages at nominal
bias — the driver is the previous SI stage, the load the next (a current-mode
driver and load, as the slices are used). Only the measured arc is written
(IN -> OUT1, or OUT for si_inv_f1); the other outputs of si_inv_f2/f3 have no
arc. Power: an SI slice draws a constant supply current, written as
cell_leakage_power = I_avg per stage x VDD. VBP is the analog bias-current
input (the Metal3 line), documented, with no timing.

Usage: liberty.py --results results.json --stats-dir build/cells --corner tt --out FILE
"""
import argparse
import json
import os
import sys

CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125), "ff": (1.32, -40)}
CELLS = {"si_inv_f1": ["OUT"], "si_inv_f2": ["OUT1", "OUT2"], "si_inv_f3": ["OUT1", "OUT2", "OUT3"]}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--results", required=True)
    ap.add_argument("--stats-dir", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    if a.corner not in CORNERS:
        print(f"liberty: error: unknown corner {a.corner}: use tt, ss, ff", file=sys.stderr)
        sys.exit(2)
    vdd, temp = CORNERS[a.corner]
    res = json.load(open(a.results))["cells"]
    lines = [f"library (budrift_si_{a.corner}) {{",
             f'  comment : "Budrift SI slices, measured on Magic-extracted netlists, ngspice mos_{a.corner} {vdd} V {temp} C, 20 uA bias";',
             "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";', "  capacitive_load_unit (1,pf);",
             "  input_threshold_pct_rise : 50;", "  output_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;", "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
             "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
             f"  nom_process : 1;", f"  nom_temperature : {temp};", f"  nom_voltage : {vdd};",
             f"  voltage_map (VDD, {vdd});", "  voltage_map (VSS, 0);",
             f"  operating_conditions (budrift_si_{a.corner}) {{", "    process : 1;",
             f"    temperature : {temp};", f"    voltage : {vdd};", "  }",
             f"  default_operating_conditions : budrift_si_{a.corner};"]
    for cell, outs in CELLS.items():
        key = f"{cell}/{a.corner}"
        if key not in res:
            print(f"liberty: error: {a.results}: no measurement for {key}", file=sys.stderr)
            sys.exit(2)
        ring = res[key]["ring"]
        stats = json.load(open(os.path.join(a.stats_dir, cell, f"{cell}.stats.json")))
        area = float(stats["width_um"]) * float(stats["height_um"])
        tpd = ring["tpd"] * 1e9
        leak_pw = ring["iavg"] / 11 * vdd * 1e12
        lines += [f"  cell ({cell}) {{",
                  f"    area : {area:.4f};",
                  f"    /* constant supply current {ring['iavg'] / 11 * 1e6:.2f} uA per stage (ring of 11) */",
                  f"    cell_leakage_power : {leak_pw:.1f};",
                  '    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }',
                  '    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }',
                  "    pin (IN) {", "      direction : input;",
                  "      /* current-mode input: logic 1 = bias current into IN, 0 = ~0 */",
                  "      capacitance : 0;", '      related_power_pin : VDD;', '      related_ground_pin : VSS;', "    }",
                  "    pin (VBP) {", "      direction : input;",
                  "      /* analog bias: the Metal3 line from si_bias (20 uA reference); no timing */",
                  "      capacitance : 0;", '      related_power_pin : VDD;', '      related_ground_pin : VSS;', "    }"]
        for k, o in enumerate(outs):
            lines += [f"    pin ({o}) {{", "      direction : output;", '      function : "!IN";',
                      '      related_power_pin : VDD;', '      related_ground_pin : VSS;']
            if k == 0:  # the measured arc: ring stage, current-mode driver and load
                lines += ["      timing () {", '        related_pin : "IN";', "        timing_sense : negative_unate;",
                          f'        cell_rise (scalar) {{ values ("{tpd:.4f}"); }}',
                          f'        cell_fall (scalar) {{ values ("{tpd:.4f}"); }}', "      }"]
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, a.out)


if __name__ == "__main__":
    main()
