"""Comparator netlists for the drift study (schematic level, each finger its own instance)."""
import argparse

P, N = "sg13_hv_pmos", "sg13_hv_nmos"


def fingers(name, d, g, s, b, model, w, l, n):
    if n == 1:
        return [f"X{name} {d} {g} {s} {b} {model} w={w}u l={l}u ng=1"]
    return [f"X{name}{k} {d} {g} {s} {b} {model} w={w}u l={l}u ng=1" for k in range(n)]


def inv(name, o, i):
    return [f"X{name}P {o} {i} VDD VDD {P} w=1u l=0.4u ng=1", f"X{name}N {o} {i} VSS VSS {N} w=0.5u l=0.45u ng=1"]


def nand(name, o, a, b):
    return [f"X{name}PA {o} {a} VDD VDD {P} w=1u l=0.4u ng=1", f"X{name}PB {o} {b} VDD VDD {P} w=1u l=0.4u ng=1",
            f"X{name}NA {o} {a} {name}X VSS {N} w=1u l=0.45u ng=1", f"X{name}NB {name}X {b} VSS VSS {N} w=1u l=0.45u ng=1"]


def comparator(variant="limited", pair=(4, 2, 4), tail=(4, 2, 10), ref=(4, 2, 1), ref_nmos=(0.5, 15),
               latp=(4, 0.45, 1), latn=(2, 0.45, 1), switch=(4, 0.45, 1), rst=(1, 0.45), half_width=False):
    L = [".subckt comparator VINP VINN CLK EN OUTP OUTN VALID VDD VSS"]
    L += inv("ICK", "CLKB", "CLK")
    if variant == "limited":
        # bias: a long NMOS enabled by EN sets the reference current into a PMOS diode
        L += fingers("MREF", "BIAS", "BIAS", "VDD", "VDD", P, ref[0], ref[1], ref[2])
        L += [f"XMRES BIAS EN VSS VSS {N} w={ref_nmos[0]}u l={ref_nmos[1]}u ng=1",
              f"XMOFF BIAS EN VDD VDD {P} w=0.5u l=0.4u ng=1"]
        L += fingers("MDEC", "VDD", "BIAS", "VDD", "VDD", P, 4, 2, 3)
        L += fingers("MSW", "T1", "CLKB", "VDD", "VDD", P, switch[0], switch[1], switch[2])
        L += fingers("MTAIL", "TAIL", "BIAS", "T1", "VDD", P, tail[0], tail[1], tail[2])
    else:
        # clocked tail alone
        L += fingers("MSW", "TAIL", "CLKB", "VDD", "VDD", P, switch[0], switch[1], switch[2])
    wa = pair[0] / 2 if half_width else pair[0]
    L += fingers("MINP", "DP", "VINP", "TAIL", "VDD", P, wa, pair[1], pair[2])
    L += fingers("MINN", "DN", "VINN", "TAIL", "VDD", P, pair[0], pair[1], pair[2])
    L += fingers("MLPP", "OP", "ON", "DP", "VDD", P, latp[0], latp[1], latp[2])
    L += fingers("MLPN", "ON", "OP", "DN", "VDD", P, latp[0], latp[1], latp[2])
    L += fingers("MLNP", "OP", "ON", "VSS", "VSS", N, latn[0], latn[1], latn[2])
    L += fingers("MLNN", "ON", "OP", "VSS", "VSS", N, latn[0], latn[1], latn[2])
    for node in ("DP", "DN", "OP", "ON"):
        L += [f"XMR{node} {node} CLKB VSS VSS {N} w={rst[0]}u l={rst[1]}u ng=1"]
    L += inv("IOP", "OPB", "OP") + inv("ION", "ONB", "ON")
    L += nand("NQ", "OUTP", "ONB", "OUTN") + nand("NQB", "OUTN", "OPB", "OUTP")
    # VALID = ON.OUTN' + OP.OUTP' = OAI22(ONB, OUTN; OPB, OUTP), buffered
    L += [f"XOAP1 VA1 ONB VDD VDD {P} w=2u l=0.4u ng=1", f"XOAP2 VX OUTN VA1 VDD {P} w=2u l=0.4u ng=1",
          f"XOAP3 VA2 OPB VDD VDD {P} w=2u l=0.4u ng=1", f"XOAP4 VX OUTP VA2 VDD {P} w=2u l=0.4u ng=1",
          f"XOAN1 VX ONB VN1 VSS {N} w=1u l=0.45u ng=1", f"XOAN2 VX OUTN VN1 VSS {N} w=1u l=0.45u ng=1",
          f"XOAN3 VN1 OPB VSS VSS {N} w=1u l=0.45u ng=1", f"XOAN4 VN1 OUTP VSS VSS {N} w=1u l=0.45u ng=1"]
    L += inv("IV1", "VXB", "VX") + inv("IV2", "VALID", "VXB")
    L += [".ends comparator"]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--variant", default="limited")
    ap.add_argument("--half-width", action="store_true")
    ap.add_argument("--latp", default="4,0.45,1")
    ap.add_argument("--latn", default="2,0.45,1")
    ap.add_argument("--tail", default="4,2,10")
    ap.add_argument("--ref-nmos", default="0.5,15")
    a = ap.parse_args()
    t = lambda s: tuple(float(x) if "." in x else int(x) for x in s.split(","))
    print(comparator(a.variant, latp=t(a.latp), latn=t(a.latn), tail=t(a.tail), ref_nmos=t(a.ref_nmos),
                     half_width=a.half_width), end="")
