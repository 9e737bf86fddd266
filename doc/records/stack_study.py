#!/usr/bin/env python3
"""Record for the filter at 125 C: one gm_cell's output stack at the hot and cold crossings.

usage: stack_study.py "VARIANT" [PROCESS:TEMP:VDD ...]   (STUDY_CODES=0,9,15 sets the codes;
STUDY_ROOT names the checkout whose netlists the variants edit)
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(os.environ.get("STUDY_ROOT", Path(__file__).resolve().parents[2]))
KIT = f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined"
CROSSINGS = ["ff:125:1.62", "tt:125:1.62", "ss:-40:1.62", "tt:-40:1.62"]
SWITCHES = re.compile(r"xm(s|sx|o|h|hf|cs|csx|co)[np]?\d*$")
SWING = 0.07


def header(process, temp, vdd):
    res, cap = {"ss": ("high", "high"), "ff": ("low", "low")}.get(process, ("typical", "typical"))
    rescap = f"res_{res}__cap_{cap}"
    params = {"typical": "nom"}
    lines = [f"* {process}, {temp} C, {vdd} V",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{params.get(res, res)}.spice",
             f".include {KIT}/continuous/parameters_cap_{params.get(cap, cap)}.spice"]
    lines += [f".include {KIT}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice", f".include {KIT}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def fet(name, drain, gate, source, body, model, length, width):
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={length} W={width} nf=1 "
            f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g} "
            f"nrd={0.29 / width:.4g} nrs={0.29 / width:.4g} sa=0 sb=0 sd=0 mult=1 m=1")


def resize(text, names, length, width):
    """Sets L and W of the named devices (a regular expression on the instance name)."""
    pattern = re.compile(rf"(?m)^(X(?:{names}) .*?) L=\S+ W=\S+ ")
    text, count = pattern.subn(rf"\1 L={length} W={width} ", text)
    if not count:
        sys.exit(f"no device matches {names}")
    return text


def drop(text, names):
    text, count = re.subn(rf"(?m)^X(?:{names}) .*\n(?:\+.*\n)*", "", text)
    if not count:
        sys.exit(f"no device matches {names}")
    return text


def add(text, lines):
    return text.replace("\n.ends", "\n" + "\n".join(lines) + "\n.ends", 1)


# ---- variants of the output stack
# A variant is a list of SETTING=VALUE words:
#   unit=W/L       mirror diodes and units (MD, MU)
#   cascode=W/L    every mirror cascode (MDC, MK)
#   vcp=W/L        the diode that sets vcp (MBP)
#   vcp_units=N    bias units (2.5 uA at ib = 10 uA) into that diode, 2 as committed
#   sense=W/L      the CMFB's sense pairs (MA, MB)
#   biasunit=W/L   every bias unit (ib diode, tails, replica sinks), the CMFB's tails included
#   load=W/L       the CMFB's PMOS diodes and copy (MPD, MPM, MPQ)
#   degenerate=L   each sense device on half of its tail, the halves joined by a 0.69 um poly resistor of length L
#   cmc_double=1   the cmc diode doubled and the CMFB's copy into it twice as wide (apply after load=)
#   pair=W/L       the input pair (M1, M2)
#   sink=W/L       the output sinks and the cmc diode devices (MQ, MND)
#   vcn=W/L        the diode that sets vcn (MBN)
#   vrp=W/L        the PMOS diode and source that feed vcn (MBQ, MBS)
# W/L settings: the devices that each one sizes, in ota_cm (0) and cmfb_dda (1)
SIZED = {
    "unit": [(0, "MU[np][1-4]|MD[np]")],
    "cascode": [(0, "MK[np][1-4]|MDC[np]")],
    "vcp": [(0, "MBP")],
    "sense": [(1, "M[AB][12]")],
    "biasunit": [(0, "MB[0-9]+|MT[0-9]+|MBC[0-9]+|MBR[0-9]+"), (1, "MT[ab][0-9]+")],
    "load": [(1, "MP[DMQ]")],
    "vrp": [(0, "MBQ|MBS")],
    "pair": [(0, "M[12][ab]")],
    "sink": [(0, "MQ[np][1-4][ab]|MND2?")],
    "vcn": [(0, "MBN")],
}


def variant_netlists(words, ota, cmfb):
    netlists = [ota, cmfb]
    for word in words:
        if word == "committed":
            continue
        setting, value = word.split("=")
        if setting in SIZED:
            width, length = value.split("/")
            for index, names in SIZED[setting]:
                netlists[index] = resize(netlists[index], names, length, width)
        elif setting == "degenerate":
            # each sense device on its own half of the tail, the halves joined by a poly resistor
            cmfb = netlists[1]
            for pair, outer in (("a", "MA2"), ("b", "MB2")):
                cmfb, count = re.subn(rf"(?m)^(X{outer} \S+ \S+) s{pair} ", rf"\1 s{pair}2 ", cmfb)
                cmfb, moved = re.subn(rf"(?m)^(XMT{pair}[4-7]) s{pair} ", rf"\1 s{pair}2 ", cmfb)
                if count != 1 or moved != 4:
                    sys.exit("degenerate: the CMFB's pairs are not as expected")
                cmfb = cmfb.replace("\n.ends", f"\nXRS{pair} s{pair} s{pair}2 vss sky130_fd_pr__res_high_po W=0.69 L={value} mult=1 m=1\n.ends", 1)
            netlists[1] = cmfb
        elif setting == "cmc_double":
            # the cmc diode twice (two sink devices with their resistors and cascodes), fed by a copy
            # of twice the CMFB's current, for twice the diode's gm on the same gate load
            netlists[0] = add(netlists[0], [
                "XMND2 nb2 cmc nr2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1",
                "XRND2 vss nr2 vss sky130_fd_pr__res_high_po W=0.69 L=1 mult=1 m=1",
                "XMNDC2 cmc vcn nb2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1"])
            found = re.search(r"(?m)^XMPM .* L=(\S+) W=(\S+) ", netlists[1])
            netlists[1] = resize(netlists[1], "MPM", found[1], 2 * float(found[2]))
        else:
            sys.exit(f"unknown setting {setting}")
    return netlists


def devices_of(text):
    found = []
    for subckt, instance in (("ota_cm", "xota"), ("cmfb_dda", "xcmfb")):
        body = text[text.index(f".subckt {subckt}"):]
        body = body[:body.index(".ends")]
        for match in re.finditer(r"(?m)^(XM\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)", body):
            found.append(f"@m.xg.{instance}.{match[1].lower()}.m{match[2]}")
    return found


def run_deck(name, text):
    Path(f"{name}.sp").write_text(text)
    output = subprocess.run(["ngspice", "-b", f"{name}.sp"], capture_output=True, text=True).stdout
    Path(f"{name}.log").write_text(output)
    return {key.lower(): float(value) for key, value in re.findall(r"(?m)^(\S+)\s+=\s+(\S+)", output)}


def case(variant, crossing, code, band, netlists):
    process, temp, vdd = crossing.split(":")
    label = re.sub(r"[^A-Za-z0-9.]+", "_", variant)
    tag = f"{label}_{process}_{temp}_{vdd}_{code}_{band}"
    bias = f"""vsup vdd 0 {vdd}
biib vdd ib i={{10u*(temper+273.15)/300.15*0.5*pow(4,{code}/15)}}
vcm vcm 0 0.9
vrng rng 0 {float(vdd) * band}
vrngb rng_b 0 {float(vdd) * (1 - band)}
"""
    devices = devices_of(netlists)
    prints = "\n".join(f"print {d}[vds] {d}[vdsat] {d}[id]" for d in devices)
    held = header(process, temp, vdd) + netlists + bias + f"""
vinp sp vcm dc 0 ac 0.5
vinn sn vcm dc 0 ac -0.5
rsp sp inp 1k
rsn sn inn 1k
xg inp inn outp outn dp dn vcm cm cm ib rng rng_b vdd 0 gm_cell
vop outp vout 0
von outn vout 0
vout vout 0 0.9
.control
set num_threads=1
"""
    margins = {}
    for side, level in (("high", 0.9 + SWING), ("low", 0.9 - SWING)):
        values = run_deck(f"{tag}_{side}", held + f"alter vout dc={level}\nop\n{prints}\n.endc\n.end\n")
        for device in devices:
            keys = [f"{device}[{p}]".lower() for p in ("vds", "vdsat", "id")]
            if not all(key in values for key in keys):
                sys.exit(f"{tag}: {device} not printed")
            vds, vdsat, current = (values[key] for key in keys)
            path = device.split(".")[3]
            if abs(current) > 0.2e-6 and not SWITCHES.match(path):
                label = f"{device.split('.')[2][1:]}.{path[1:]}"
                margins[label] = min(margins.get(label, 9), abs(vds) - abs(vdsat))
    small = held + """op
print v(xg.xota.vcp)
ac lin 1 1meg 1meg
let gain = mag((i(vop)-i(von))/2)
print gain
ac lin 1 20meg 20meg
let lag = 180-abs(180/pi*cph((i(vop)-i(von))/2))
print lag
.endc
.end
"""
    values = run_deck(f"{tag}_ac", small)
    gain = [v for k, v in values.items() if k == "gain"]
    lag = [v for k, v in values.items() if k == "lag"]
    vcp = values.get("v(xg.xota.vcp)")
    # Wired as G2, a lone cell has a second, latched state with both outputs low, so the common
    # mode is read with the inputs at vcm and a resistor across the outputs for the differential.
    as_g2 = header(process, temp, vdd) + netlists + bias + """
rsp sp inp 1k
rsn sn inn 1k
vinp sp vcm 0
vinn sn vcm 0
xg inp inn x1 x2 dp dn vcm cm cm ib rng rng_b vdd 0 gm_cell
rx x1 x2 10k
.control
set num_threads=1
op
let settled = (v(x1)+v(x2))/2-0.9
print settled
.endc
.end
"""
    common = [v for k, v in run_deck(f"{tag}_g2", as_g2).items() if k == "settled"]
    if len(gain) != 1 or len(lag) != 1 or len(common) != 1 or vcp is None:
        sys.exit(f"{tag}: G, lag, vcp or common mode not printed")
    worst = sorted(margins.items(), key=lambda item: item[1])
    return (f"{process:2s} {temp:>4s} C {vdd} V code {code:2d} {'hi' if band else 'lo'}: G {1e6 * gain[0]:6.1f} uS, "
            f"lag20 {lag[0]:5.2f} deg, cm {1e3 * common[0]:+6.1f} mV, vdd-vcp {float(vdd) - vcp:.3f}, least "
            + ", ".join(f"{name} {1e3 * value:.0f}" for name, value in worst[:6]))


def main():
    variant = sys.argv[1]
    crossings = sys.argv[2:] or CROSSINGS
    ota = (ROOT / "build/xschem/ota_cm.spice").read_text()
    cmfb = (ROOT / "build/xschem/cmfb_dda.spice").read_text()
    ota, cmfb = variant_netlists(variant.split(), ota, cmfb)
    netlists = ota + cmfb + (ROOT / "spice/gm_cell.spice").read_text()
    codes = [int(code) for code in os.environ.get("STUDY_CODES", "0,15").split(",")]
    cases = [(crossing, code, band) for crossing in crossings for code in codes for band in (0, 1)]
    with ThreadPoolExecutor(4) as pool:
        lines = list(pool.map(lambda args: case(variant, *args, netlists), cases))
    print(f"variant {variant}")
    for line in lines:
        print(line)


if __name__ == "__main__":
    main()
