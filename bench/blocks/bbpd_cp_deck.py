# Phase detector and charge pump testbench writer
# python3 bench/blocks/bbpd_cp_deck.py bench/blocks/bbpd_cp.sp
import sys

HEAD = """Phase detector and charge pump testbench
* Written by bbpd_cp_deck.py beside it, which holds the vote cases.

.include header.spice
.include cells.spice

* supply and bias stand-in
Vdd vdd 0 {vdd}
Ivbc vdd vbc 5u
Nvbc vbc vbc 0 0 nmos_lvt l=20n nfin=1

* four-phase clocks, first ck0 rise at 300 ps, starting in a consistent state
Vck0 ck0s 0 PULSE(0 {vdd} 292.5p 15p 15p 110p 250p)
Vck90 ck90s 0 PULSE(0 {vdd} 355p 15p 15p 110p 250p)
Vck180 ck180s 0 PULSE({vdd} 0 292.5p 15p 15p 110p 250p)
Vck270 ck270s 0 PULSE({vdd} 0 355p 15p 15p 110p 250p)
Rck0 ck0s ck0 100
Rck90 ck90s ck90 100
Rck180 ck180s ck180 100
Rck270 ck270s ck270 100

* held slicer decisions, changing 50 ps after each sampling clock
"""
t0 = 300.0
SEP = 6
plan = ["sep", "late", "sep", "early", "sep", "none", "sep", "gear", "late", "sep", "early", "sep", "none", "sep"]
bits, kinds, marks = [], [], []
for k in plan:
    if k in ("sep", "gear"):
        marks.append((k, len(bits)))
        d = [i % 2 for i in range(SEP)]; mode = "early"
    elif k == "none":
        d = [i % 2 for i in range(8)]; mode = "late"
    else:
        d = [int("000111"[i % 6]) for i in range(12)]; mode = k
    bits += d; kinds += [mode] * len(d)
bits += [0, 1, 0, 1]; kinds += ["early"] * 4
N = len(bits)
edges = []
for n in range(N - 1):
    if bits[n] == bits[n + 1]:
        edges.append(bits[n])
    else:
        edges.append(bits[n + 1] if kinds[n] == "late" else bits[n])
edges.append(bits[-1])
def pwl(vals, t_first):
    pts = [f"0 {'{vdd}' if vals[0] else '0'}"]
    for k in range(1, len(vals)):
        if vals[k] != vals[k - 1]:
            t = t_first + 250.0 * k
            a = "{vdd}" if vals[k - 1] else "0"
            b = "{vdd}" if vals[k] else "0"
            pts.append(f"{t:.1f}p {a} {t + 15:.1f}p {b}")
    return "\n+ ".join(pts)
qe = bits[0::2]; qo = bits[1::2]; qx = edges[0::2]; qy = edges[1::2]
B = [(t0 + 125 * (s + SEP // 2) + 700) / 1000 for k, s in marks]
# windows: late, early, alternating for each gear
W = {"acq": (B[0], B[1], B[2], B[3]), "trk": (B[4], B[5], B[6], B[7])}
tgear = (B[3] + B[4]) / 2
tend = (t0 + 125 * N) / 1000
first = [n for n in range(SEP, SEP + 12) if bits[n-1] == bits[n] != bits[n+1]][:2]
ts = []
for n in first:
    if n % 2 == 0:   # newest bit d[n+1] odd, sampled on ck180 of period n/2
        ts.append(t0 + 250 * (n // 2) + 125)
    else:            # newest bit d[n+1] even, sampled on ck0 of period (n+1)/2
        ts.append(t0 + 250 * ((n + 1) // 2))
head = HEAD
o = head
o += "Vqe qes 0 PWL(" + pwl(qe, t0 + 50 - 7.5) + ")\n"
o += "Vqx qxs 0 PWL(" + pwl(qx, t0 + 62.5 + 50 - 7.5) + ")\n"
o += "Vqo qos 0 PWL(" + pwl(qo, t0 + 125 + 50 - 7.5) + ")\n"
o += "Vqy qys 0 PWL(" + pwl(qy, t0 + 187.5 + 50 - 7.5) + ")\n"
o += "Rqe qes qe 100\nRqx qxs qx 100\nRqo qos qo 100\nRqy qys qy 100\n\n"
o += f"* gear drops to tracking between the two halves\n"
o += f"Vgear gears 0 PWL(0 {{vdd}} {tgear:.3f}n {{vdd}} {tgear+0.015:.3f}n 0)\nRgear gears gear 100\n\n"
o += """Xbbpd qe qx qo qy ck0 ck90 ck180 ck270 up0 dn0 up1 dn1 en vdd 0 bbpd
Xcp up0 dn0 up1 dn1 gear vbc iprop vdd 0 cp
Vip iprop 0 0.4

* wire load between the blocks
Cwu0 up0 0 0.15f
Cwd0 dn0 0 0.15f
Cwu1 up1 0 0.15f
Cwd1 dn1 0 0.15f

"""
o += "* hold every flop with en until 150 ps, before the first ck0 rise\n"
o += "Ven ens 0 PWL(0 0 150p 0 165p {vdd})\nRen ens en 100\n\n"
o += "* give every node 1 Gohm to ground, because the cold operating point finds no solution without it\n.options rshunt=1e9\n"
o += f".tran 1p {tend:.2f}n 0 1p\n\n.control\nset noaskquit\nrun\n\n"
o += "* measure supply and one vote of 250 ps\nmeas tran vsup avg v(vdd)\nmeas tran idd avg i(Vdd) from=1.375n\nlet bbpd_cp_power_uw = -idd * vsup * 1e6\nlet pulse = vsup * 250p\n"
for g in ("acq", "trk"):
    a, b, c, d = W[g]
    o += "\n* measure the " + ("acquisition" if g == "acq" else "tracking") + " windows: late, early, alternating\n"
    for tag, lo, hi in (("late", a, b), ("early", b, c), ("alt", c, d)):
        o += f"meas tran i_{tag}_{g} avg i(Vip) from={lo:.3f}n to={hi:.3f}n\n"
        for s in ("up0", "up1", "dn0", "dn1"):
            o += f"meas tran t_{s}_{tag}_{g} integ v({s}) from={lo:.3f}n to={hi:.3f}n\n"
        o += f"let up_{tag}_{g} = (t_up0_{tag}_{g} + t_up1_{tag}_{g}) / pulse\n"
        o += f"let dn_{tag}_{g} = (t_dn0_{tag}_{g} + t_dn1_{tag}_{g}) / pulse\n"
        o += f"let duty_{tag}_{g} = (up_{tag}_{g} - dn_{tag}_{g}) * 250p / {hi - lo:.3f}n\n"
    o += f"print up_late_{g} dn_late_{g} up_early_{g} dn_early_{g} up_alt_{g} dn_alt_{g}\n"
o += """
* derive the sunk current and the step per vote
let cp_base_ua = -i_alt_acq * 1e6
let cp_base_trk_ua = -i_alt_trk * 1e6
let cp_step_acq_ua = (i_early_acq - i_late_acq) / (duty_late_acq - duty_early_acq) * 1e6
let cp_step_trk_ua = (i_early_trk - i_late_trk) / (duty_late_trk - duty_early_trk) * 1e6
print cp_base_ua cp_base_trk_ua cp_step_acq_ua cp_step_trk_ua bbpd_cp_power_uw
"""
o += f"\n* measure latency from the sampling edge of the newest bit to the first votes (edges {first[0]} and {first[1]})\n"
o += f"meas tran t_vote0 when v(up0)={{vsup/2}} rise=1 td={B[0]:.3f}n\n"
o += f"meas tran t_vote1 when v(up1)={{vsup/2}} rise=1 td={B[0]:.3f}n\n"
o += f"let vote0_latency_ps = (t_vote0 - {ts[0]/1000:.4f}n) * 1e12\n"
o += f"let vote1_latency_ps = (t_vote1 - {ts[1]/1000:.4f}n) * 1e12\n"
o += "print vote0_latency_ps vote1_latency_ps\n"
o += """
* measure clock to vote output
meas tran t_ck when v(ck0)={vsup/2} rise=1 td=%.3fn
let vote_clk_to_q_ps = (t_vote0 - t_ck) * 1e12

* time the vote logic from ck90 to the vote flop input, against 187 ps to the next ck0
meas tran t_ck90 when v(ck90)={vsup/2} rise=1 td=%.3fn
meas tran t_u0 when v(xbbpd.u0)={vsup/2} rise=1 td=%.3fn
let vote_logic_ps = (t_u0 - t_ck90) * 1e12
print vote_clk_to_q_ps vote_logic_ps
.endc
.end
""" % ((t0 + 125 * first[0] + 500 - 100) / 1000, (t0 + 125 * first[0] + 250 - 100) / 1000, (t0 + 125 * first[0] + 250 - 100) / 1000)
open(sys.argv[1], "w").write(o)
print(marks, B, tgear, tend, first, ts, file=sys.stderr)
