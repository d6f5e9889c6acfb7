"""gm/ID tables of the devices melrect uses, from ngspice sweeps on the kit's models.

For each device, length and corner: a DC sweep of VGS at fixed VDS (source and bulk at 0, W = 1 um
for lvt nfets whose bins start at W = 0.42 um), saving ID, gm, gds, Cgg and Vth. Written to
build/gmid/<device>_L<l>_<corner>.csv with the columns

    vgs_v, id_ua_per_um, gm_id_per_v, ft_ghz (gm / (2 pi Cgg)), gds_ua_per_v, vth_v

and one summary, build/gmid/summary.md: Vth and the current density at gm/ID = 20, 15 and 10 /V,
which the comments beside the devices in spice/ cite. `make tables` runs it; it's generated, not
committed. Corners as the specification's: tt 27 C, ss 0 C, ff 70 C.
"""
import argparse
import os
import subprocess
import sys

import numpy as np

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
COMBINED = os.path.join(PDK, "libs.tech", "combined")
CORNERS = {"tt": 27, "ss": 0, "ff": 70}
# device, polarity, lengths (um), VDS magnitude for the sweep
DEVICES = [
    ("nfet_01v8_lvt", "n", [0.15, 0.35, 1.0, 4.0]),
    ("pfet_01v8_lvt", "p", [0.35, 1.0, 4.0]),
    ("nfet_01v8", "n", [0.15, 0.5, 1.0, 4.0]),
    ("pfet_01v8", "p", [0.15, 0.5, 1.0, 4.0]),
]
VDS = 0.6
W = 1.0


def header(corner):
    c = os.path.join(COMBINED, "continuous")
    res = {"tt": "nom", "ss": "high", "ff": "low"}[corner]
    rc = {"tt": "res_typical__cap_typical", "ss": "res_high__cap_high", "ff": "res_low__cap_low"}[corner]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {c}/parameters_fet_{corner}.spice",
        f".include {c}/parameters_res_{res}.spice",
        f".include {c}/parameters_cap_{res}.spice",
    ]
    lines += [f".include {c}/models_{m}.spice" for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {COMBINED}/corners/{corner}.spice",
        f".include {COMBINED}/corners/{corner}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rc}.spice",
        f".include {COMBINED}/rescap/{rc}__lin.spice",
    ]
    return "\n".join(lines)


def deck(dev, pol, l, corner, out):
    s = 1 if pol == "n" else -1
    name = f"sky130_fd_pr__{dev}"
    inner = f"@m.xm1.m{name}"
    return f"""* gm/ID sweep {dev} L={l} {corner}
.option scale=1e-6
{header(corner)}
.temp {CORNERS[corner]}
vd d 0 {s * VDS}
vg g 0 0
xm1 d g 0 0 {name} w={W} l={l} ad={W * 0.29} as={W * 0.29} pd={2 * W + 0.58} ps={2 * W + 0.58}
.control
set num_threads=1
save {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg] {inner}[vth]
dc vg 0 {s * 1.2} {s * 0.01}
wrdata {out} {inner}[id] {inner}[gm] {inner}[gds] {inner}[cgg] {inner}[vth]
.endc
.end
"""


def sweep(dev, pol, l, corner, folder):
    base = f"{dev}_L{l}_{corner}"
    sp = os.path.join(folder, base + ".sp")
    dat = os.path.join(folder, base + ".dat")
    with open(sp, "w") as f:
        f.write(deck(dev, pol, l, corner, dat))
    r = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, cwd=folder)
    if r.returncode != 0 or not os.path.exists(dat):
        sys.exit(f"error: ngspice failed on {sp}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    d = np.loadtxt(dat)
    # wrdata writes (x, y) pairs for each vector
    vgs = np.abs(d[:, 0])
    idd, gm, gds, cgg, vth = (np.abs(d[:, k]) for k in (1, 3, 5, 7, 9))
    ok = idd > 1e-15
    vgs, idd, gm, gds, cgg, vth = (a[ok] for a in (vgs, idd, gm, gds, cgg, vth))
    table = np.column_stack([vgs, 1e6 * idd / W, gm / idd, 1e-9 * gm / (2 * np.pi * cgg), 1e6 * gds, vth])
    csv = os.path.join(folder, base + ".csv")
    np.savetxt(csv, table, delimiter=",", fmt="%.6g",
               header="vgs_v,id_ua_per_um,gm_id_per_v,ft_ghz,gds_ua_per_v,vth_v", comments="")
    return table


def at_gmid(table, target):
    """Current density and VGS where gm/ID first falls to target (strong-inversion side)."""
    g = table[:, 2]
    live = np.nonzero(table[:, 1] > 1e-3)[0]  # above 1 nA/um, clear of junction leakage
    if len(live) == 0:
        return float("nan"), float("nan")
    i = int(live[0] + np.argmax(g[live]))
    for k in range(i, len(g) - 1):
        if g[k] >= target >= g[k + 1]:
            x = (g[k] - target) / (g[k] - g[k + 1])
            return table[k, 1] + x * (table[k + 1, 1] - table[k, 1]), table[k, 0] + x * (table[k + 1, 0] - table[k, 0])
    return float("nan"), float("nan")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gmid")
    ap.add_argument("--plot", help="also write a gm/ID plot (PNG) of the lvt devices at tt")
    args = ap.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    folder = os.path.abspath(args.out)
    rows = ["| device | L um | corner | Vth V (at 0.6 V) | peak gm/ID /V | ID/W at gm/ID 20 uA/um | 15 | 10 | VGS at 15 V |",
            "|---|---|---|---|---|---|---|---|---|"]
    tables = {}
    for dev, pol, ls in DEVICES:
        for l in ls:
            for corner in CORNERS:
                tb = sweep(dev, pol, l, corner, folder)
                tables[(dev, l, corner)] = tb
                vth = float(np.median(tb[:, 5]))  # the model's Vth at |VDS| = 0.6 V
                j20, _ = at_gmid(tb, 20)
                j15, v15 = at_gmid(tb, 15)
                j10, _ = at_gmid(tb, 10)
                rows.append(f"| {dev} | {l} | {corner} | {vth:.3f} | {tb[:, 2].max():.1f} | "
                            f"{j20:.3g} | {j15:.3g} | {j10:.3g} | {v15:.3f} |")
    with open(os.path.join(folder, "summary.md"), "w") as f:
        f.write("# gm/ID summary (generated by python/melrect/gmid.py; W = 1 um, |VDS| = 0.6 V)\n\n")
        f.write("\n".join(rows) + "\n")
    print("\n".join(rows))
    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
        for (dev, l, corner), tb in tables.items():
            if corner != "tt" or "lvt" not in dev:
                continue
            ax[0].semilogy(tb[:, 2], tb[:, 1], label=f"{dev} L={l}")
            ax[1].semilogy(tb[:, 2], tb[:, 3], label=f"{dev} L={l}")
        ax[0].set_xlabel("gm/ID (1/V)"); ax[0].set_ylabel("ID/W (uA/um)")
        ax[1].set_xlabel("gm/ID (1/V)"); ax[1].set_ylabel("fT (GHz)")
        for a in ax:
            a.grid(True, which="both", alpha=0.3)
        ax[0].legend(fontsize=6)
        fig.suptitle("lvt devices at tt, 27 C, |VDS| = 0.6 V")
        fig.tight_layout()
        fig.savefig(args.plot, dpi=90)


if __name__ == "__main__":
    main()
