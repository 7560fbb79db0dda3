"""Types out budget_decode_proxy.sp, a stand-in deck for the CI time budget only.

It is not the decoder and judges nothing: it has about the device count of an AND-type 4-to-16
decoder with a write and a read driver a row (344 devices), each of its 32 lines loaded by a lumped
RC ladder with coupling to the same row's other line and to the next row, and the length of the
decode bench's stimulus (16 addresses, 20 transitions and 32 enable pulses at 5 ns each, 340 ns),
with the pattern bench's 0.2 ns maximum step. doc/run_report.md times one run of it to project the
decode bench with a lumped load.

Run: python3 tests/cases/budget_decode_proxy.py > tests/cases/budget_decode_proxy.sp
"""

N_LN, P_LN = "sg13_lv_nmos", "sg13_lv_pmos"
SEG = 4            # RC segments a line
C_LINE = 38.4e-15  # wiring of one WWL of the extracted 16x16 (doc/arrays.md)
C_GATES = 16 * 0.6e-15
R_LINE = 120.0
C_PAIR = 18e-15    # WWLn to RWLn in the extracted 16x16 (architecture, decode bench)
C_NEXT = 4e-15
PERIOD = 5e-9
STEPS = 16 + 20 + 32


def ps(t):
    return f"{t * 1e12:.0f}p"


def mos(name, d, g, s, b, model, w):
    return f"x{name} {d} {g} {s} {b} {model} w={w}u l=0.13u ng=1"


def nand2(name, a, b, y, wn=0.6, wp=0.45):
    return [mos(f"{name}p1", y, a, "vdd", "vdd", P_LN, wp),
            mos(f"{name}p2", y, b, "vdd", "vdd", P_LN, wp),
            mos(f"{name}n1", y, a, f"{name}m", "0", N_LN, wn),
            mos(f"{name}n2", f"{name}m", b, "0", "0", N_LN, wn)]


def inv(name, a, y, wn=0.3, wp=0.45):
    return [mos(f"{name}p", y, a, "vdd", "vdd", P_LN, wp),
            mos(f"{name}n", y, a, "0", "0", N_LN, wn)]


def ladder(line):
    out = []
    for k in range(SEG):
        a = line if k == 0 else f"{line}_{k}"
        b = f"{line}_{k + 1}"
        out.append(f"r{line}_{k} {a} {b} {R_LINE / SEG}")
        out.append(f"c{line}_{k} {b} 0 {(C_LINE + C_GATES) / SEG}")
    return out


def main():
    lines = ["* budget_decode_proxy.sp: typed out by budget_decode_proxy.py, a stand-in for the CI",
             "* time budget only (see the generator); it is not the decoder and judges nothing",
             ".lib cornerMOSlv.lib mos_ss",
             ".temp -40",
             ".param vdd=0.8",
             "vdd vdd 0 {vdd}"]
    end = STEPS * PERIOD
    for bit in range(4):
        pts = ["0 0"]
        level = 0
        for step in range(STEPS):
            new = (step >> bit) & 1 if step < 36 else (step >> (bit + 1)) & 1
            t = step * PERIOD
            if new != level:
                pts.append(f"{ps(t)} {level * 0.8:.3g} {ps(t + 50e-12)} {new * 0.8:.3g}")
                level = new
        lines.append(f"va{bit} a{bit} 0 pwl({' '.join(pts)})")
        lines += inv(f"ia{bit}", f"a{bit}", f"an{bit}")
    for name, phase in (("we", 0), ("re", 1)):
        pts = ["0 0.8", f"{ps(36 * PERIOD)} 0.8", f"{ps(36 * PERIOD + 50e-12)} 0"]
        for step in range(36, STEPS):
            if step % 2 == phase:
                t0 = step * PERIOD + 1e-9
                pts.append(f"{ps(t0)} 0 {ps(t0 + 50e-12)} 0.8 {ps(t0 + 3e-9)} 0.8 "
                           f"{ps(t0 + 3.05e-9)} 0")
        lines.append(f"v{name} {name} 0 pwl({' '.join(pts)})")
    for half, (lo, hi) in enumerate(((0, 1), (2, 3))):
        for k in range(4):
            a = f"a{lo}" if k & 1 else f"an{lo}"
            b = f"a{hi}" if k & 2 else f"an{hi}"
            lines += nand2(f"p{half}{k}", a, b, f"p{half}{k}n")
            lines += inv(f"p{half}{k}i", f"p{half}{k}n", f"p{half}{k}", 0.6, 0.9)
    for row in range(16):
        lines += nand2(f"r{row}", f"p0{row & 3}", f"p1{row >> 2}", f"sel{row}n")
        lines += inv(f"r{row}i", f"sel{row}n", f"sel{row}")
        for kind, en in (("wwl", "we"), ("rwl", "re")):
            lines += nand2(f"{kind}{row}g", f"sel{row}", en, f"{kind}{row}n")
            lines += inv(f"{kind}{row}d", f"{kind}{row}n", f"{kind}{row}", 1.2, 2.4)
            lines += ladder(f"{kind}{row}")
        lines.append(f"cpair{row} wwl{row}_{SEG} rwl{row}_{SEG} {C_PAIR}")
        if row < 15:
            lines.append(f"cnext{row} rwl{row}_{SEG} wwl{row + 1}_{SEG} {C_NEXT}")
    lines += [f".tran 10p {ps(end)} 0 0.2n", ".control", "run", "quit", ".endc", ".end"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
