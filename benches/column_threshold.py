import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_table, rising_crossing  # noqa: E402

ROWS = 16
TARGET = 8
DARK = 0.1          # sense node of a dark pixel and A, below VDD
PROGRAMMED = 0.12   # A - B
SWEEP = (0.06, 0.17, 0.002)

# Node offsets below the dark level, in units of the difference, for each sign of (T-U, T-L), as
# in the slice's threshold bench
SIGNS = {
    "pp": {"T": 0, "U": 1, "L": 1},
    "mm": {"T": 1, "U": 0, "L": 0},
    "pm": {"T": 1, "U": 2, "L": 0},
    "mp": {"T": 1, "U": 0, "L": 2},
}
OPTIONS = ".option reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear"

# Unit devices of the bias lines, one pixel follower and its load for the dark level, and the
# comparator's loads with their switches (one load on BL, two on BLR).
BENCH_DEVICES = """
IBP VBP 0 0.3u
XMBP VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
IBN VDD VBN 0.25u
XMBN VBN VBN 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

VSN SN 0 {vdd-%(dark)g}
XMSF VDD SN DARK 0 sg13_lv_nmos w=0.43u l=10u ng=1 as=0.146p ad=0.146p ps=1.54u pd=1.54u
XMLD1 DARK VBN LD1 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLD2 LD1 VBN LS 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLD3 DARK VBN LD2 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLD4 LD2 VBN LS 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSW LS VDD 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

VIBL VDD SBL 0
XMSLB LBL 0 SBL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLBL BL BL LBL VDD sg13_lv_pmos w=6u l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
VIBLR VDD SBLR 0
XMSLR1 LBR1 0 SBLR VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLBR1 BLR BLR LBR1 VDD sg13_lv_pmos w=6u l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMSLR2 LBR2 0 SBLR VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLBR2 BLR BLR LBR2 VDD sg13_lv_pmos w=6u l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
""" % {"dark": DARK}


def share_crossing(path):
    """Difference at which the bitline current falls to half the replica line's current.

    The read unit holds two unit bumps and the replica line four, so half is the read unit's share.
    Both currents are read as flowing from VDD into the column; a negative one means a
    source turned round or a line that carries nothing, and gives no figure.
    """
    d, bitline, replica = read_table(path, 2)
    if min(bitline + replica) <= 0:
        raise MeasureError(f"{path}: a line current is not positive")
    return rising_crossing(d, [half / 2 - read for read, half in zip(bitline, replica)])


def deck(header, netlist, name, sign):
    ports = " ".join(
        [f"OUT{r}" for r in range(ROWS)] + [f"LIN{r}" for r in range(ROWS)]
        + [f"EN{r}" for r in range(ROWS)] + [f"EN_N{r}" for r in range(ROWS)]
        + ["A", "B", "BL", "BLR", "VBP", "VBN", "VDD", "0"])
    offsets = {f"OUT{TARGET}": SIGNS[sign]["T"], f"OUT{TARGET - 1}": SIGNS[sign]["U"], f"LIN{TARGET}": SIGNS[sign]["L"]}
    lines = [f"column threshold, sign {sign}", f'.include "{header}"', f'.include "{netlist}"', OPTIONS,
             "VDD VDD 0 {vdd}", f"XC {ports} bumpcol", BENCH_DEVICES]

    # pixel inputs below the dark level, each through its own source resistance
    lines += ["ETOP TOP 0 DARK 0 1", "VSWEEP DD 0 0.1"]
    for r in range(ROWS):
        for node in (f"OUT{r}", f"LIN{r}"):
            lines.append(f"B{node} {node}_S 0 V=v(TOP)-{offsets.get(node, 0)}*v(DD)")
            lines.append(f"R{node} {node}_S {node} 10k")

    # row controls, the target row read
    for r in range(ROWS):
        on = r == TARGET
        lines.append(f"VEN{r} EN{r}_S 0 {'{vdd}' if on else 0}")
        lines.append(f"REN{r} EN{r}_S EN{r} 2k")
        lines.append(f"VENN{r} EN_N{r}_S 0 {0 if on else '{vdd}'}")
        lines.append(f"RENN{r} EN_N{r}_S EN_N{r} 2k")

    # programmed difference
    lines += [f"VA A_S 0 {{vdd-{DARK}}}", "RA A_S A 10k", f"VB B_S 0 {{vdd-{DARK + PROGRAMMED}}}", "RB B_S B 10k"]

    low, high, step = SWEEP
    lines += [".control", "set num_threads=1", f"dc VSWEEP {low} {high} {step}",
              f"wrdata {name}.dat i(VIBL) i(VIBLR)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    found = {}
    for sign in SIGNS:
        name = f"thr_{sign}"
        (folder / f"{name}.sp").write_text(deck(header, netlist, name, sign))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        bad = [line for line in (done.stdout + done.stderr).splitlines() if line.lower().startswith(("error", "fatal"))]
        if done.returncode or bad:
            print(f"ngspice failed in {name}: {bad[:2] or done.returncode}", file=sys.stderr)
            return 1
        try:
            found[sign] = share_crossing(folder / f"{name}.dat")
        except MeasureError as error:
            print(f"thr_mv ({sign}) not measured: {error}")

    # all four sign cases or none, so that the row is never judged on the cases that resolved;
    # the values follow the order of SIGNS
    if len(found) == len(SIGNS):
        for sign in SIGNS:
            print(f"thr_mv = {found[sign] * 1e3:.2f}")
    else:
        for sign, value in found.items():
            print(f"{sign}: thr_partial_mv = {value * 1e3:.2f}")
        print("some sign cases were not measured, so the row fails")
    return 0


if __name__ == "__main__":
    sys.exit(main())
