"""Print the tables of doc/operating_points.rst from the logs of make oppoints and make crossings.

Usage: python3 doc/op_tables.py SECTION    (bias, mixer, if, det or slicer)
"""
import re
import sys
from pathlib import Path

CORNERS = [
    ("tt", "tt"),
    ("ss", "ss"),
    ("ff", "ff"),
    ("ss_cold_low_passives", "ss, 0 C, 1.4 V, low passives"),
    ("ff_hot_low_supply_high_passives", "ff, 70 C, 1.4 V, high passives"),
    ("ss_hot_high_supply", "ss, 70 C, 1.8 V"),
    ("ff_cold_high_supply", "ff, 0 C, 1.8 V"),
]

SECTIONS = {
    "bias": ("bias_op", [
        ("Vds - Vdsat, xmn2 (K NMOS)", "vds_vdsat_mn2_mv", "{:.0f} mV"),
        ("Vds - Vdsat, xmc (cascode)", "vds_vdsat_mc_mv", "{:.0f} mV"),
        ("Vds - Vdsat, xmp2", "vds_vdsat_mp2_mv", "{:.0f} mV"),
        ("Vds - Vdsat, xmpc", "vds_vdsat_mpc_mv", "{:.0f} mV"),
        ("Vds - Vdsat, least output mirror", "vds_vdsat_mpo_det_mv", "{:.0f} mV"),
        ("Output current, kw_if1", "ib_if1_ua", "{:.2f} uA"),
        ("Own current", "own_ua", "{:.1f} uA"),
        ("Hold, 1.4 V to 1.8 V", "hold_pct", "{:.2f}%"),
    ]),
    "mixer": ("mixer", [
        ("Conversion gain", "conv_gain_db", "{:.2f} dB"),
        ("Droop, LO high at 0.7 VDD", "droop_db", "{:.2f} dB"),
        ("gm-pair current", "i_gm_ua", "{:.1f} uA"),
    ]),
    "if": ("ifamp_op", [
        ("kw_if1 tail Vds - Vdsat", "if1_tail_margin_mv", "{:.0f} mV"),
        ("kw_if1 cascode Vds - Vdsat", "if1_cascode_margin_mv", "{:.0f} mV"),
        ("kw_if1 pair Vds - Vdsat", "if1_pair_margin_mv", "{:.0f} mV"),
        ("kw_if1 pair current against the mirror", "if1_pair_ratio", "{:.3f}"),
        ("kw_if1 pair current", "if1_pair_ua", "{:.1f} uA"),
        ("kw_if2 tail Vds - Vdsat", "if2_tail_margin_mv", "{:.0f} mV"),
        ("kw_if2 cascode Vds - Vdsat", "if2_cascode_margin_mv", "{:.0f} mV"),
        ("kw_if2 pair Vds - Vdsat", "if2_pair_margin_mv", "{:.0f} mV"),
        ("kw_if2 output common mode", "if2_vout", "{:.3f} V"),
    ]),
    "det": ("det_op", [
        ("DET - REF, no carrier", "det_minus_ref_mv", "{:.1f} mV"),
        ("Detector branch", "i_det_ua", "{:.1f} uA"),
        ("Threshold copy", "i_th_ua", "{:.2f} uA"),
        ("Shared tail Vds", "tail_vds_mv", "{:.0f} mV"),
    ]),
    "slicer": ("slicer_op", [
        ("Vds - Vdsat, tail", "vds_vdsat_tail_mv", "{:.0f} mV"),
        ("Vds - Vdsat, xm2 (conducting input)", "vds_vdsat_m2_mv", "{:.0f} mV"),
        ("Vds - Vdsat, xm8 (second stage)", "vds_vdsat_m8_mv", "{:.0f} mV"),
        ("First-stage current", "stage1_ua", "{:.1f} uA"),
        ("Trip point, rising", "trip_up_mv", "+{:.2f} mV"),
        ("Trip point, falling", "trip_down_mv", "{:.2f} mV"),
    ]),
}


def log_path(bench, corner):
    # make oppoints writes the CI corners, make crossings the rest
    if corner in ("tt", "ss", "ff"):
        return Path(f"build/signoff/receiver.sim.{bench}/spec/{bench}/{corner}/run.log")
    return Path(f"build/crossings/{corner}/spec/{bench}/{corner}/run.log")


def figures(path):
    if not path.is_file():
        sys.exit(f"error: no log {path}; run make oppoints and make crossings first")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^([A-Za-z_]\w*) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                sys.exit(f"error: {path}: {line.strip()!r} is not a number")
    return values


def table(section):
    bench, rows = SECTIONS[section]
    logs = {corner: figures(log_path(bench, corner)) for corner, _ in CORNERS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {title}" for _, title in CORNERS]
    for label, key, form in rows:
        lines.append(f"   * - {label}")
        for corner, _ in CORNERS:
            if key not in logs[corner]:
                sys.exit(f"error: {log_path(bench, corner)} has no {key}")
            lines.append(f"     - {form.format(logs[corner][key])}")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in SECTIONS:
        sys.exit(f"usage: {sys.argv[0]} {{{','.join(SECTIONS)}}}")
    print(table(sys.argv[1]))
