# Slicer trip search lost its transient after each alter

The first trip-point deck (`bench/model/trips.sp`) ran one long transient a set of codes and took one decision a 160 ps clock cycle. At each decision it stopped the transient (`stop when time > T`), altered the input current and the clock gates, and resumed. At tt it stopped with "Timestep too small ... trouble with node iref" on the cycle after a search changed slicer, and in other runs on the cycle after an alter of the input alone.

Cause: a clock gate switched while the gated source was high put a step on that slicer's clock buffer, which the transient could not follow. With the gates switched only in the low phase the runs went further, but a resumed transient still lost its step after some alters, under both KLU and the default solver, and with the input change smoothed by an RC. Where it ran through, the trip point of the even slicer at trim +31 came out at 64.1 mV, against 65.5 to 66.5 mV from decisions that each start from an operating point. A slicer clocked every cycle by a bisection carries the history of its recent decisions on slow nodes such as its trim gates (about 2 ns), so the trip point moved with the order of the search.

Fix: every decision is one transient from its own operating point, as in the slicer bench, with the clock low at the start and the decision read 70 ps after the rising edge, by which all but one of 20 decisions at ss_hot had settled (50 ps left 16 unsettled there).
