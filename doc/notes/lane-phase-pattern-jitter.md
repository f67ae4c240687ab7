# Phase settling read the pattern jitter instead of the clock

The first version of `phase_settle` averaged the raw phase of each data transition at the summer output against the nearest `ck90` or `ck270` rise over 4 transitions. On the 18 dB lane at tt (commit 9b40cfb) it reported the phase as settled only at bit 169, after the compared bits, although the phase at the end of the preamble was within 0.002 UI of its value over the compared bits.

The cause is data-dependent jitter. A transition that follows a single bit crosses about 0.09 UI earlier than one that follows a run of two or more, so a mean over 4 transitions swings by about 0.05 UI with the local pattern alone. The tool now takes each transition's run length (1, 2, 3, or 4 and more equal bits before it), measures the mean phase of each run length after the gear change, and subtracts its offset from the settled value before the running mean. The spread of the corrected phase at tt fell from 0.049 to 0.018 UI rms, and the same waveforms give a settling bit of 12. The offsets are printed as `phase_runN_offset_ui`.
