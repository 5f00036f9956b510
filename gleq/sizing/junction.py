"""Junction areas and perimeters of an sg13_hv device, by the kit's own layout formula.

The kit only fills these in when a netlist leaves them at zero; the schematics give them
explicitly, so that an extracted netlist and the schematic are compared like for like.

    python3 -m gleq.sizing.junction W_UM [NG]   ->   as=... ad=... ps=... pd=...
"""

import sys

END_UM = 0.34      # z1: source or drain at a finger's outer end
SHARED_UM = 0.38   # z2: shared diffusion between fingers
W_MIN_UM = 0.15


def junction(w_um, ng=1):
    finger = max(w_um / ng, W_MIN_UM)
    if ng % 2:
        area = finger * (END_UM + (ng - 1) / 2 * SHARED_UM)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + END_UM + (ng - 1) / 2 * SHARED_UM)
        return area, area, perimeter, perimeter
    source = finger * (2 * END_UM + max(0, (ng - 2) / 2) * SHARED_UM)
    drain = finger * SHARED_UM / 2 * ng
    source_perimeter = 2 * (finger * (2 + max(ng - 2, 0) / 2) + 2 * END_UM + max(ng - 2, 0) / 2 * SHARED_UM)
    drain_perimeter = (finger + SHARED_UM) * ng
    return source, drain, source_perimeter, drain_perimeter


def text(w_um, ng=1):
    source, drain, source_perimeter, drain_perimeter = junction(w_um, ng)
    return f"as={source:.4g}p ad={drain:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u"


if __name__ == "__main__":
    print(text(float(sys.argv[1]), int(sys.argv[2]) if len(sys.argv) > 2 else 1))
