#!/usr/bin/env python3
import sys

N_SEGMENTS = 32

BOTTOM = "rppd w=1u l=86.54u"   # 22.3 kohm under the first tap
TOP = "rppd w=1u l=120.3u"      # 31.0 kohm above the last tap
SEGMENT = "rppd w=4u l=0.5u"    # 49.9 ohm, 2.05 mV of output a code
HALF = "rppd w=8u l=0.5u"       # half a segment, with contacts of twice the width
SENSE_SEGMENT = 16              # FB_SENSE sits in the middle of the segment under the code-16 tap
SWITCH = "sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"


def main(path):
    out = []
    w = out.append
    w("* Trim divider with 32 taps and a 5-level NMOS tree, written by tools/gen_div.py")
    w(".subckt ldo_div VSENSE VSS VDD FB FB_SENSE T0 T1 T2 T3 T4")
    w("")
    w("* STRING")
    w("* 22.3 kohm, 32 segments of 49.9 ohm and 31.0 kohm: 54.9 kohm, 17 uA at 0.95 V")
    w("* top and bottom are one width and two contacts each, so their ratio holds within 0.02% over corners")
    w("* FB_SENSE is half a segment under the code-16 tap, so the search ends centred on the target")
    w("XRbottom tap0 VSS VSS " + BOTTOM)
    node = "tap0"
    for j in range(1, N_SEGMENTS + 1):
        nxt = f"tap{j}"
        if j == SENSE_SEGMENT:
            w(f"XRs{j}a FB_SENSE {node} VSS {HALF}")
            w(f"XRs{j}b {nxt} FB_SENSE VSS {HALF}")
        else:
            w(f"XRs{j} {nxt} {node} VSS {SEGMENT}")
        node = nxt
    w(f"XRtop VSENSE {node} VSS {TOP}")
    w("")
    w("* BIT COMPLEMENTS")
    for b in range(5):
        w(f"XMi{b}n T{b}b T{b} VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u")
        w(f"XMi{b}p T{b}b T{b} VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u")
    w("")
    w("* TAP TREE")
    w("* L = 0.5 um keeps the switches well above threshold at 0.4 V and -40 C; they carry no string current.")
    w("* Code k selects tap 32 - k, so a higher code lowers the feedback ratio and raises VOUT.")
    level_nodes = [f"tap{32 - k}" for k in range(32)]  # indexed by code
    for b in range(5):
        nxt = []
        for i in range(0, len(level_nodes), 2):
            name = "FB" if len(level_nodes) == 2 else f"n{b + 1}_{i // 2}"
            low, high = level_nodes[i], level_nodes[i + 1]   # bit b = 0, bit b = 1
            w(f"XMs{b}_{i}a {name} T{b}b {low} VSS {SWITCH}")
            w(f"XMs{b}_{i}b {name} T{b} {high} VSS {SWITCH}")
            nxt.append(name)
        level_nodes = nxt
    w(".ends ldo_div")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "ip/ldo_div.sp")
