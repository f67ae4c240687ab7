# Demultiplexer testbench writer
# python3 bench/blocks/demux_deck.py [--duty PCT] bench/blocks/demux.sp
import argparse, random, sys

parser = argparse.ArgumentParser(description="write the demux testbench")
parser.add_argument("deck", help="deck to write")
parser.add_argument("--duty", type=float, default=50.0,
                    help="high time of ck0, ck90, ck180 and ck270 in percent of 250 ps (default 50)")
args = parser.parse_args()
if not 20.0 <= args.duty <= 80.0:
    sys.exit(f"demux_deck: duty {args.duty}% is outside 20 to 80%")

rng = random.Random(7)
t0 = 300.0
WORDS = range(2, 9)
NK = 38                      # ck0 periods of stimulus
d = [rng.randint(0, 1) for _ in range(2 * NK + 2)]
e = [rng.randint(0, 1) for _ in range(2 * NK + 2)]
err = [rng.randint(0, 1) for _ in range(NK // 4 + 2)]
qe, qo, qx, qy = d[0::2], d[1::2], e[0::2], e[1::2]

# Put isolated bits in every stream
# A flop that is transparent for part of its cycle loses a 0 between two 1s, and a random
# pattern can miss that case in some stream. Each stream gets 10101 and 01010 at its own place
# among the compared bits, which are bits 2 to 29 of a sample stream and 1 to 7 of the error bit.
for stream, place in ((qe, 3), (qo, 8), (qx, 13), (qy, 18)):
    stream[place:place + 5] = [1, 0, 1, 0, 1]
    stream[place + 5 + 2:place + 5 + 2 + 5] = [0, 1, 0, 1, 0]
err[1:8] = [1, 0, 1, 1, 0, 1, 0]
for name, stream, first, last in (("qe", qe, 2, 30), ("qo", qo, 2, 30), ("qx", qx, 2, 30),
                                  ("qy", qy, 2, 30), ("qerr", err, 1, 8)):
    text = "".join(str(bit) for bit in stream[first:last])
    if "010" not in text or "101" not in text:
        sys.exit(f"demux_deck: {name} has no isolated bit among its compared bits")
d[0::2], d[1::2], e[0::2], e[1::2] = qe, qo, qx, qy

# Clock edges
# Every phase rises at its own quarter of the 250 ps period and stays high for the duty.
# Above 50% ck0 and ck180, and ck90 and ck270, are both high for 2 x (high - 125 ps) a period.
high = 2.5 * args.duty
edge = 15.0

def clock(first_rise, starts_high):
    if starts_high:
        fall = first_rise - 250 + high
        return f"PULSE({{vdd}} 0 {fall - edge / 2:g}p {edge:g}p {edge:g}p {250 - high - edge:g}p 250p)"
    return f"PULSE(0 {{vdd}} {first_rise - edge / 2:g}p {edge:g}p {edge:g}p {high - edge:g}p 250p)"

def pwl(vals, t_first, period=250.0):
    pts = [f"0 {'{vdd}' if vals[0] else '0'}"]
    for k in range(1, len(vals)):
        if vals[k] != vals[k - 1]:
            t = t_first + period * k
            a = "{vdd}" if vals[k - 1] else "0"
            b = "{vdd}" if vals[k] else "0"
            pts.append(f"{t:.1f}p {a} {t + 15:.1f}p {b}")
    return "\n+ ".join(pts)
# error slicer output changes 50 ps after the ck0 rise that raises each word clock
tq_err = t0 + 50 - 7.5
exp = {f"dout{k}": [] for k in range(16)}
exp["errq"] = []
for j in WORDS:
    b = 4 * j - 6
    for i in range(4):
        exp[f"dout{i}"].append(d[2 * (b + i)])
        exp[f"dout{4 + i}"].append(d[2 * (b + i) + 1])
        exp[f"dout{8 + i}"].append(e[2 * (b + i)])
        exp[f"dout{12 + i}"].append(e[2 * (b + i) + 1])
    # error decision from the same ck0 edge as the even bit in dout2
    exp["errq"].append(err[j - 1])
tend = (t0 + 1000 * (max(WORDS) + 1) + 100) / 1000
o = f"""Demultiplexer testbench
* Written by demux_deck.py beside it, which holds the pattern and the expected words.

.include header.spice
.include cells.spice

* supply
Vdd vdd 0 {{vdd}}

* four-phase clocks, first ck0 rise at 300 ps, starting in a consistent state, word clock 30 ps after every fourth
* each phase high for {high:g} ps of 250 ps ({args.duty:g}% duty)
Vck0 ck0s 0 {clock(300.0, False)}
Vck90 ck90s 0 {clock(362.5, False)}
Vck180 ck180s 0 {clock(425.0, True)}
Vck270 ck270s 0 {clock(487.5, True)}
Vclk1g clk1gs 0 PULSE(0 {{vdd}} 322.5p 15p 15p 485p 1000p)
Rck0 ck0s ck0 100
Rck90 ck90s ck90 100
Rck180 ck180s ck180 100
Rck270 ck270s ck270 100
Rclk1g clk1gs clk1g 100

* held slicer decisions, a fixed-seed random pattern with isolated bits, 50 ps after each sampling clock
"""
o += "Vqe qes 0 PWL(" + pwl(qe, t0 + 50 - 7.5) + ")\n"
o += "Vqx qxs 0 PWL(" + pwl(qx, t0 + 62.5 + 50 - 7.5) + ")\n"
o += "Vqo qos 0 PWL(" + pwl(qo, t0 + 125 + 50 - 7.5) + ")\n"
o += "Vqy qys 0 PWL(" + pwl(qy, t0 + 187.5 + 50 - 7.5) + ")\n"
o += "* error decision once a word\n"
o += "Vqerr qerrs 0 PWL(" + pwl(err, tq_err, 1000.0) + ")\n"
o += "Rqe qes qe 100\nRqx qxs qx 100\nRqo qos qo 100\nRqy qys qy 100\nRqerr qerrs qerr 100\n\n"
outs = " ".join(f"dout{i}" for i in range(16))
o += f"Xdemux qe qx qo qy qerr ck0 ck90 ck180 ck270 clk1g\n+ {outs} errq en vdd 0 demux\n\n"
o += "* load each output with a flop input and wire\n"
for k in list(range(16)):
    o += f"Cl{k} dout{k} 0 0.65f\n"
o += "Clerr errq 0 0.65f\n\n"
o += "* hold every flop with en until 150 ps, before the first ck0 rise\n"
o += "Ven ens 0 PWL(0 0 150p 0 165p {vdd})\nRen ens en 100\n\n"
o += "* give every node 1 Gohm to ground, because the cold operating point finds no solution without it\n.options rshunt=1e9\n"
o += f".tran 1p {tend:.2f}n 0 1p\n\n.control\nset noaskquit\nrun\nmeas tran vsup avg v(vdd)\nmeas tran idd avg i(Vdd) from=2n\n"
o += "linearize " + " ".join(f"v({n})" for n in exp) + "\nlet vth = tran1.vsup / 2\n\n"
o += "* expected words " + f"{min(WORDS)} to {max(WORDS)}, one value a word\n"
for n, v in exp.items():
    o += f"compose x_{n} values " + " ".join(str(b) for b in v) + "\n"
o += f"""
* check each output early and late in every word, and time its change
let demux_errors = 0
let latest_ps = 0
let nwords = {len(WORDS)}
foreach s {' '.join(exp)}
  let w = v($s)
  let x = x_$s
  let j = 0
  while j < nwords
    let tl = {t0 + 30:.0f} + (j + {min(WORDS)}) * 1000
    let ia = tl + 150
    let ib = tl + 990
    let ic = tl - 10
    let early = w[ia] gt vth
    let late = w[ib] gt vth
    if early ne x[j]
      let demux_errors = demux_errors + 1
    end
    if late ne x[j]
      let demux_errors = demux_errors + 1
    end
    let before = w[ic] gt vth
    if before ne late
      let idx = ic
      let now = before
      while now eq before
        let idx = idx + 1
        let now = w[idx] gt vth
      end
      if idx - tl > latest_ps
        let latest_ps = idx - tl
      end
    end
    let j = j + 1
  end
end
let demux_latest_change_ps = latest_ps
let demux_power_uw = -tran1.idd * tran1.vsup * 1e6
let demux_duty_pct = {args.duty:g}
print demux_errors demux_latest_change_ps demux_power_uw demux_duty_pct
.endc
.end
"""
open(args.deck, "w").write(o)
