# Training logic

The training logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `rx_ctrl` as its top. It brings the lane up from power-on, trains the codes of every analog block, watches lock in run and reports through a register block. The C++ link model (`doc/model.md`) closes its loops around the Verilated `rx_ctrl`, and the codes that the logic finds there are written in the lane's codes format. What has been run on the logic so far is listed under Verification.

The register block, the sequencer, its time-outs and frequency acquisition run on the 250 MHz reference (`clk_ref_i`), because they must act while the VCO is held or far off frequency. The data engines run on the recovered 500 MHz clock (`clk_rec_i`, VCO/8). One stage on the 1 GHz demux clock (`clk_1g_i`) registers each demux word, and the recovered-clock domain takes two of them at a time.

| Module | Domain | Function |
|---|---|---|
| rx_ctrl | all | Top: domain resets, crossings, code multiplexers and a register on every code output |
| seq | ref | Bias and common-mode wait with frequency acquisition alongside, offset calibration, CDR lock, adaptation, run with the lock monitor, and a time-out for every state |
| freq_acq | ref | Counts VCO/8 cycles in windows of reference cycles, searches band and fine |
| cdr_int | rec | Digital BBPD on the demuxed bits, integral accumulator and sigma-delta on the fine code, gear switch, lock detect |
| offset_cal | rec | Binary search of each slicer's trim at three IIR weights, and the trim in use interpolated from the IIR weight, then a binary search of the error slicer's zero |
| sslms | rec | Sign-sign LMS of the total first post-cursor and of the error threshold, the error slicer's zero added to the threshold, and the split between DT and IIR taps |
| eq_search | rec | Share and tau search on a coarse grid with two refinements, threshold bisection for the inner eye edge |
| eye_mon | rec | Eye-margin monitor: on a host command in run, sweeps the error threshold over every code with the LMS held and reports the upper and lower inner edges |
| prbs | rec | PRBS7 and PRBS31 generator and self-synchronising checker with an error counter |
| regs | ref | Control, status, code read-back and overrides, PRBS error count, search result, monitor command, status and edges |
| word_pack | 1g, rec | The 1 GHz stage and the time ordering of data, edge and error bits |
| cdc_bus | two | Toggle-handshake crossing of a bus between two clocks |
| sync_2ff | one | The two-flop synchroniser used by every crossing, and each domain's reset release |
| rx_pkg | | Failure codes, the two bus structures and the worst-case counts behind the time-outs |

## Ports

The ports are those agreed for `rx_ctrl` and are unchanged. Every code output is a flop with an asynchronous reset, so no output can glitch.

| Port | Dir | Width | Domain | Reset | Meaning |
|---|---|---|---|---|---|
| clk_ref_i | in | 1 | | | 250 MHz reference |
| rst_ref_ni | in | 1 | ref | | Power-on reset, active low, asserted asynchronously. The 1 GHz and recovered domains release it through their own synchronisers |
| clk_1g_i | in | 1 | | | Demux clock |
| dmx_i | in | 16 | 1g | | dout0..dout15 of the demux |
| err_i | in | 1 | 1g | | errq, paired with the even data bit in slot `ErrSlot` |
| clk_rec_i | in | 1 | | | Recovered 500 MHz clock |
| word_o | out | 16 | rec | 0 | Two demux words of data, first bit received in bit 0, or the PRBS generator |
| lock_o | out | 1 | ref | 0 | Lock flag, set in run only |
| reg_addr_i, reg_wdata_i, reg_we_i | in | 6, 16, 1 | ref | | Register write on `clk_ref_i` when `reg_we_i` |
| reg_rdata_o | out | 16 | ref | | Read data, combinational from `reg_addr_i` |
| en_o | out | 1 | ref | 0 | VCO run and release of the state-holding cells |
| chg_o | out | 1 | ref | 0 | rx_term fast charge, high in the bias state |
| cal_o | out | 1 | ref | 0 | Calibration short, high during offset calibration |
| iir_hold_o | out | 1 | ref | 0 | Holds the IIR filter input during offset calibration, through the lane's `iir_hold` and the `hold` port of `iir_tap` |
| gear_o | out | 1 | rec | 1 | CP acquisition gear (1) or tracking gear (0). Tracking while the CDR is not enabled |
| band_o | out | 5 | ref | 16 | VCO band |
| fine_o | out | 8 | rec | 128 | Fine DAC code |
| dt_weight_o, dt_sign_o | out | 6, 1 | rec | 0 | DT tap magnitude and sign |
| iir_weight_o, iir_sign_o, iir_tau_o | out | 6, 1, 4 | rec | 0, 0, 8 | IIR tap magnitude, sign and tau code |
| trim_even_o, trim_odd_o, trim_edge90_o, trim_edge270_o | out | 6 each | ref | 0 | Slicer trims, bits 4..0 magnitude, bit 5 negative |
| err_thr_o | out | 7 | rec | 0 | Error threshold, bits 5..0 magnitude, bit 6 negative |

The slot of the error bit is the parameter `ErrSlot` of `rx_ctrl`, 0 to 3, and means that errq pairs with the even data bit on dout(`ErrSlot`). The default is 2 (dout2), which is the slot of the demux in `doc/interfaces.md`.

## Bring-up

After reset the lane starts by itself, because the enable bit of CTRL resets to 1. Each state below drives the analog controls shown, and leaves on its condition or fails at its time-out. A failure writes its code to FAIL, holds for 256 reference cycles (1 us) with every engine released, counts a restart and starts again from bias. Every time-out is twice the state's worst-case count, computed in `rx_pkg` from the same parameters that set the counts.

| State | Controls | Leaves when | Time-out | Failure codes |
|---|---|---|---|---|
| Off | all low | the host sets enable | none, the host holds it | |
| Bias | en, chg | the common-mode wait (10000 cycles, 40 us) is over and frequency acquisition is done | 42444 cycles (170 us) | 1 time-out, 2 frequency out of reach |
| Cal | en, cal, iir_hold | offset calibration is done | 2866 cycles (11.5 us) | 3 time-out, 4 trim saturated |
| Lock | en | the CDR declares lock | 1536 cycles (6.1 us) | 5 time-out |
| Adapt | en | the share and tau search is done | 43380 cycles (174 us) | 6 time-out |
| Run | en, lock | never, unless the monitor trips | lock monitor | 7 no transitions, 8 fine code at a rail, 9 frequency, 10 no signal |
| Fail | en | after 1 us | | |

The bias state's time-out is twice the longest that the state can last: the common-mode wait, then one long window of a repeated search that finds the ring moved, and a whole fine search with two band moves after it. A healthy lane never reaches it.

### Lock monitor

The lock monitor judges each window of 1024 reference cycles (4.1 us) in run. When a check fails, the sequencer writes its code to FAIL, clears the lock flag and restarts from bias through the fail state, as for every other failure. Checks that end a window are taken in the order of the table, so the first that fails gives the code.

| Code | Check | Lock is lost when |
|---|---|---|
| 7 | Transitions | the window holds fewer than 16 qualified transitions of the digital BBPD |
| 9 | Frequency | the recovered-clock count over the window is more than 8 away from 2048 |
| 10 | Signal | in a window with no pause, fewer than 64 error slicer samples of a +1 decision are above the threshold, or the threshold less the error slicer zero ends the window below 4 codes |
| 8 | Fine code at a rail | the fine code stays within 8 codes of either rail for a whole window, counted from when it gets there |

The transitions check catches a lane with no input whose taps are on, because the DFE feedback then makes the slicers toggle 1010, and such a pattern has no transition where d[n-1] = d[n].

The frequency check reuses the recovered-clock count that frequency acquisition reads, the Gray count synchronised to the reference, decoded again in `rx_ctrl` so that `freq_acq` is not touched. The recovered clock is VCO/8 and makes two cycles a reference cycle, so a window counts 2048. A CDR that tracks holds its phase, and the count then differs by at most 2 from sampling the Gray count at both ends, plus 0.8 at the 400 ppm that the model holds. A CDR that cannot follow the ring slips cycles with its votes balanced, so the integral path does not move and the transitions check passes, while the count misses by the whole frequency error, 20 for a 1% step. The tolerance of 8 counts (0.39%) leaves a factor of about 2.5 to either side.

The signal check counts, in the recovered domain, the error samples whose data bit is 1 and whose error bit is 1. A live signal keeps the LMS threshold at the +1 level, with about half of those samples above it, so a window holds some 1000 hits. A host that stops sending leaves the slicers deciding on noise. With both taps at zero that noise gives qualified transitions, so only the error slicer shows that the signal is gone. Its samples then stay below the threshold, and no hit is counted. While the LMS adapts in run (CTRL bit 2), its threshold falls into the noise, at most one step of 1/64 code a sample, so no sooner than 2.9 us from 45 codes. Hits come back there, but the threshold less the zero sits within about a code of zero, under the floor of 4 codes. A live eye of the specification's smallest height, 40 mV, has its inner edge at 20 mV, which is 6 codes at the largest step of 3.4 mV a code, and its +1 level is higher still. The minimum of 64 hits is a sixteenth of the live count.

The signal check is paused, for the whole window, whenever the threshold at the port is not the LMS's own: while the search forces its trial codes, and while the host overrides it through OVRTHR. The recovered domain counts such words in an 8-bit counter, and the sequencer skips the window if the count changes. Any engine that moves the threshold in run, such as the eye-margin monitor, must drive the same pause (`rec_signal_pause` in `rx_ctrl`).

A check that trips clears the lock flag within two windows of the event (8.2 us) plus the crossing, and acquisition restarts 1 us later. Clearing bit 1 of CTRL turns every check of the monitor off, which you need when you override the fine code to a rail or the band on purpose.

## Engines

**Frequency acquisition.** With fine at 128, a binary search of the band counts recovered-clock cycles over 256 reference cycles and clears each trial bit whose count is above the target (twice the window). The band found and the band above are then counted again and the nearer kept. A binary search of fine bits 7 to 3 follows with 384-cycle windows. When every code that the prefix leaves open is within 8 codes of a rail (prefix 0 or 248), the band moves one step towards it and the search starts again at bit 7, at most twice. A band at the end of its range, or a third move, ends in failure code 2. Otherwise the 16 codes from 8 below the prefix, kept clear of the 8 guarded codes at each rail, are searched in 4 windows of 1024 cycles (`RefineWindowCycles`). Every window starts 16 cycles after its code changes, which covers the fine code's path through the crossing and the output flops (about 30 ns), the count's synchroniser and the fine DAC's settling. The recovered-clock count crosses to the reference in Gray code, and the lock monitor in run reads the same count.

A window of W cycles counts 2W recovered cycles, so one count is 1/(2W) of the frequency. A trial judged fast runs above the target, and one judged not fast runs less than one count above it, so a binary search ends less than one count fast or one fine step slow of the ring's own code. The 384-cycle windows (1302 ppm a count) leave the ring's own code between 1302 ppm below the prefix and 8 codes above it, which is inside the 16 codes searched next whenever a fine step is 163 ppm or more. The 1024-cycle windows (488 ppm a count) then end the code less than 488 ppm fast or one fine step slow, within 700 ppm for fine steps up to 700 ppm. The band moves are decided on the prefix, which for the guard of 8 codes is the same rule as on the whole code, so a move costs 5 short windows rather than a whole search.

An acquisition takes 8146 reference cycles (32.6 us), 10151 (40.6 us) with one band move and 12156 (48.6 us) with two. While the sequencer still waits for the common mode, the 16 codes around the code in use are searched again in long windows, with each result held for one cycle after done so that the sequencer takes a complete code. A repeat whose first window, at the middle of its 16 codes (the code in use unless that lies within 16 codes of a rail), is more than 4 counts (1953 ppm) off starts again from bit 7 of the fine search, because the ring has then moved past the codes that the repeat would search. The code that calibration and the CDR start from is therefore at most one repeat (16.7 us) old, and the bias state ends with the first result after the 40 us wait, at 49.2 us with no move, 40.6 us with one and 48.6 us with two ([Lock time spent on band moves](notes/freq-acq-band-move-time.md), [Fine resolution of frequency acquisition](notes/freq-acq-fine-resolution.md)).

**CDR integral path.** Each recovered-clock word gives 16 edges. An edge votes only where d[n-1] = d[n] != d[n+1], as in the analog `bbpd`, and votes up when the edge sample equals the new bit. The integral accumulator holds the fine code with 14 fractional bits and adds the net vote count times 2^-8 of a code in the acquisition gear and 2^-10 in the tracking gear. It is clamped at 0 and 255 with all fractional bits set, and a first-order sigma-delta on the top six fractional bits dithers the fine code, never past 255. The CP is in the acquisition gear for the first 512 words (1 us) after the CDR is enabled and in the tracking gear at every other time, including frequency acquisition, because the acquisition gear's pull on the ring would shift the fine code that the count finds (`doc/notes/cdr-gear-during-acquisition.md`). Lock is declared on the first 256-word window in the tracking gear with at least 32 votes and an up-down imbalance of at most a quarter of them. Before the CDR is enabled, the fine code is the one frequency acquisition found.

**Offset calibration.** With the cal switches on and the DT weight at zero, each slicer's trim is searched in 6 steps. Each step settles for 64 words and counts ones over 64 words (512 samples a slicer), and the trial bit is kept while more than half are ones. This runs three times: at IIR weight 0, at +63 and at -63, with the IIR input held. A trim that ends at either end of its range sets its flag in CALSAT, and any flag ends calibration in failure code 4. After calibration the trim in use is interpolated between the zero-weight trim and the full-weight trim of the sign in use, in proportion to the IIR weight in use. The scale by 1/63 is done as 65/4096 with rounding, which is exact over the trim range.

**Error slicer zero.** The error slicer has no trim, and its input pair's offset runs from about -12 to +31 mV over the mismatch table, which is several threshold codes. A fourth pass, at IIR weight 0 with the trims at their zero-weight values, therefore searches the threshold code at which the error slicer gives half ones with the input shorted. The code is searched in 7 steps from 0, in the offset-binary form of the eye search, counting the two error samples of each word over 64 words (128 samples). The trial bit is kept while more than half are ones. The first step settles for 64 words, because the IIR weight has just returned from -63, and every later step settles for `DwellSettleWords` (8 words), the same count that the eye search waits after a threshold change. The code found is the zero, read in ERRZERO. A zero that ends at -63 or +63 sets the saturated bit of ERRZERO but does not fail calibration, because the data path does not depend on it and a restart would find the same zero. The pass adds 560 words (1.1 us) to calibration.

`sslms` adds the zero to every threshold it drives, the LMS threshold and the search's trial codes alike, and saturates the sum at plus and minus 63. The LMS threshold, and the edge that the search reports in EYEMARGIN, are therefore measured from the error slicer's own zero. The LMS threshold accumulator has one more integer bit than the tap's and is limited to the codes from -63 minus the zero to 63 minus the zero. It therefore reaches both rails of the port for any zero, as it did before the zero, and never winds up past a rail, where the threshold at the port no longer moves and its decisions carry no information (`doc/notes/sslms-threshold-reach-with-zero.md`). The search's trial codes run from -63 to +63 from the zero, so with a zero z the edge search reaches |z| codes less at one rail of the port than the port allows. On seed maple at ss_cold (zero -16) the search reaches 126 mV above the slicer's zero, where the port would allow 157 mV, both at 2 mV a code. An override from OVRTHR reaches the port as written, so a host places the threshold absolutely and adds ERRZERO itself where it wants a code from the slicer's zero. During the zero pass the port carries the trial code unless OVREN bit 5 is set.

The 8 words of settling after a threshold change must cover the logic and the analog path. The new code is at `err_thr_o` one word after the change, and the first error bit that is counted was captured by the 1 GHz stage one word before the dwell begins. That leaves 6 words (12 ns), less the demux's own delay, for the threshold ladder to settle to half a code after a step of up to 32 codes. The first trial of each point of the eye search steps from the LMS threshold to 0, about 50 codes, in the same time. The count is the parameter `DwellSettleWords` of `rx_ctrl`.

**LMS and search.** On every error sample whose data bit is 1, the threshold moves up when errq is 1 and down when it is 0, and the total first post-cursor weight moves by the sign of errq times the previous bit. Both accumulators step 1/64 of a code. The total weight saturates at plus and minus 63 and the threshold where its sum with the error slicer zero does. The total weight is split between the taps by the share in eighths: the IIR tap takes share/8 of it, rounded, and the DT tap the rest, both with the sign of the total. The search sets each point, lets the LMS adapt (8192 words at the first point, 1024 after), freezes it, and bisects the threshold in 7 dwells of 64 words for the highest threshold that no +1 sample falls below. It visits a coarse grid of shares 1, 4 and 7 by tau codes 1, 5, 9 and 13, then the eight points around the best at share plus or minus 1 and tau plus or minus 2, then tau plus or minus 1 around the new best, skipping points off the grid. It ends at the best point with the LMS adapting for 1024 more words, and keeps adapting in run while bit 2 of CTRL is set. The whole search takes 41831 words (84 us).

**Eye-margin monitor.** `eye_mon` measures the vertical eye at the error slicer in run without touching the data path. A write of 1 to MONCMD toggles a bit that crosses to the recovered domain with the other host controls, and the monitor takes the command only while the lock flag is set and the threshold is not overridden (OVREN bit 5). Otherwise it refuses the command and sets the refused bit of MONSTAT, with a bit for each cause. A command that arrives during a sweep is ignored.

An accepted command holds the LMS, so its weights and threshold stay where they were, and steps the error threshold at the port through every code from -63 to +63. The trial code that the monitor hands to `sslms` is the port code less ERRZERO, so the zero is added as it is for the LMS and the search, and the edges come out in codes from the error slicer's own zero. The first code settles for 64 words, because it is up to 126 codes from the LMS threshold, and every later code settles for `DwellSettleWords` (8 words), the count that the search waits after a one-code step. Each code then dwells for 128 words. The error slicer samples only the even data bit in slot `ErrSlot` of every 1 GHz demux word, one bit in eight, so a dwell holds 256 error samples, about 128 of each level. Because 8 and 127 have no common factor, 256 samples visit every bit of a PRBS7 period twice. In each dwell the monitor notes whether a +1 sample fell at or below the threshold (errq low) or a -1 sample lay above it (errq high). The upper edge is the code below the first code with a +1 hit, and the lower edge the code above the last code with a -1 hit. An edge that no sample reaches within the port's codes reads the end of the swept range with its found bit clear. After the last code the threshold returns to the LMS, which stays held for 64 more words while the slicer settles back, and then done is set. The sweep takes 17392 words (34.8 us) whatever the lane does, set by the parameters `MarginSettleWords` (64) and `MarginDwellWords` (128) of `rx_ctrl` and `DwellSettleWords`.

If the lock flag falls or the threshold override is set during a sweep, the monitor stops at once, releases the threshold and the LMS, and sets the aborted bit instead of done. The edges then hold whatever the sweep had reached and must not be used. The logic reports codes only, because it does not know the threshold step. The datasheet gives the step at each corner from the error slicer bench, which the host multiplies in.

**PRBS.** The generator and checker use x^7 + x^6 + 1 or x^31 + x^28 + 1, 16 bits a word, first bit in bit 0. The checker predicts each bit from the received bits until 4 words in a row match, then runs its own register, so every bit error is counted once. A word with 4 or more errors drops it back to seeking.

A normal bring-up at the default parameters takes about 141 us on these counts: 49.2 us of bias, 5.7 us of calibration, 1.5 us to lock and 84 us of adaptation. One band move shortens the bias state to 40.6 us and two to 48.6 us, because the first result after the common-mode wait then comes from the acquisition itself rather than from a repeat.

## Crossings

Commands and overrides go to the recovered domain, and results and codes come back, each as one packed structure (`down_t`, `up_t` in `rx_pkg`) through a `cdc_bus`. Counts that the sequencer takes over a window, the votes, the error slicer hits and the paused words, cross as free-running counters, and the sequencer subtracts the value at the start of the window. The source holds a snapshot and toggles a request, and the destination takes the snapshot on the synchronised toggle and returns it as the acknowledge, so a new snapshot follows about every 20 ns. Every engine echoes its request in the returned structure, and the sequencer accepts a done flag only beside the echo of its own request. The trims are computed in the recovered domain and registered on the reference clock, so calibration waits 64 words after each trim change.

`clk_1g_i` and `clk_rec_i` come from one divider and are aligned, so the pair register between them is a synchronous path, not a crossing.

## Registers

Addresses not listed read 0. Writes to read-only addresses are ignored.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | CTRL | rw, resets to 0x0017 | 0 enable, 1 lock monitor, 2 adapt in run, 3 PRBS31 (0 is PRBS7), 4 PRBS check, 5 PRBS generator on `word_o` |
| 0x01 | CMD | write 1 to act | 0 restart from bias, 1 clear the failure code, 2 clear the PRBS error count |
| 0x02 | STATUS | ro | 0 lock, 3..1 state (0 off, 1 bias, 2 cal, 3 lock, 4 adapt, 5 run, 6 fail), 4 failure code set, 5 frequency out of reach and 6 trim saturated (both only while their state lasts, FAIL keeps the code), 7 CDR locked, 8 gear, 9 PRBS synchronised, 10 calibration done, 11 search done |
| 0x03 | FAIL | ro | 3..0 last failure code, 6..4 the state it came from |
| 0x04 | RESTARTS | ro | Restarts after a failure, counted when the 256-cycle hold runs out, saturating at 65535. A restart written to CMD is not counted, and neither is a failure whose hold is cut short by CMD or by clearing enable |
| 0x05 | BANDFINE | ro | 4..0 band, 15..8 fine, as at the ports |
| 0x06 | DT | ro | 5..0 weight, 6 sign |
| 0x07 | IIR | ro | 5..0 weight, 6 sign, 11..8 tau |
| 0x08 | ERRTHR | ro | 6..0 threshold as at `err_thr_o`, sign and magnitude (5..0 magnitude, 6 negative), the zero included |
| 0x09 | TRIMDATA | ro | 5..0 even, 13..8 odd |
| 0x0a | TRIMEDGE | ro | 5..0 edge90, 13..8 edge270 |
| 0x0b | CALSAT | ro | Saturated trims: bit 4p+s for pass p (0 zero weight, 1 +63, 2 -63) and slicer s (even, odd, edge90, edge270) |
| 0x0c | PRBSERR | ro | PRBS errors, saturating at 65535 |
| 0x0d | EYEMARGIN | ro | 6..0 inner eye edge found by the search at the chosen point, a threshold code in two's complement (-63 to +63, 2 mV steps), 11..8 share, 15..12 tau |
| 0x0e | ERRZERO | ro | 6..0 error slicer zero, sign and magnitude, 8 zero search ended at a rail |
| 0x10 | OVREN | rw, 0 | Overrides: 0 band, 1 fine, 2 DT, 3 IIR, 4 trims, 5 threshold, 6 gear |
| 0x11 | OVRBAND | rw, 0x8010 | 4..0 band, 15..8 fine |
| 0x12 | OVRDT | rw, 0 | 5..0 weight, 6 sign |
| 0x13 | OVRIIR | rw, 0x0800 | 5..0 weight, 6 sign, 11..8 tau |
| 0x14 | OVRTRIMD | rw, 0 | 5..0 even, 13..8 odd |
| 0x15 | OVRTRIME | rw, 0 | 5..0 edge90, 13..8 edge270 |
| 0x16 | OVRTHR | rw, 0 | 6..0 threshold, applied without the zero, 8 gear |
| 0x18 | MONCMD | write 1 to act | 0 start an eye-margin sweep |
| 0x19 | MONSTAT | ro | 0 busy (from the write until the sweep ends or the command is refused), 1 done, 2 refused, 3 aborted, 4 refused because the lock flag was low, 5 refused because the threshold was overridden. Bits 5..1 describe the last command and read 0 while a new one is on its way |
| 0x1a | MONUPPER | ro | 7..0 upper inner edge, two's complement codes from the zero, 8 found |
| 0x1b | MONLOWER | ro | 7..0 lower inner edge, two's complement codes from the zero, 8 found |

Note that the edge in EYEMARGIN is two's complement while ERRTHR and OVRTHR are sign and magnitude, so an edge at -5 codes reads 0x7b and the same threshold in ERRTHR reads 0x45. After reset the register reads 0 until the recovered clock runs and the first result crosses to the reference domain, and the edge then reads -63 (0x41). It keeps -63 until the first point of the search has been bisected, returns to -63 at the start of every later search and otherwise holds the last result. A bisection that ends at -64 is reported as -63, so -63 also means that no edge was found above the bottom of the range. EYEMARGIN holds only the search's own result, and the monitor reports in MONUPPER and MONLOWER. Their edges run from -127 to +127 codes, because the sweep covers every port code whatever the zero, so they are 8 bits wide.

## Verification

`make rtl-lint` runs Verilator 5.046 lint with `-Wall` over `rtl/`, which is clean with no waiver, and Yosys 0.69 (`read_slang`, then `synth -top rx_ctrl`), which maps `rx_ctrl` to 8490 generic cells, 1501 of them flops, on commit a2a5dbb. `make logic` runs `bench/logic/logic.sh`, which is also the `logic` bench of `signoff/rx_lane.toml`. It lints, runs the reset test in Icarus, builds every testbench into one Verilator binary, runs each again in Icarus except `tb_bringup` (600 us of `rx_ctrl` take minutes there), then runs the closed-loop bench, and prints `unknown_outputs`, `module_failures`, `closed_loop_failures` and `failures`, the sum of the last two. A tool or build that fails, or a testbench that prints no summary, makes it exit non-zero. The closed-loop bench is built by `make model`, and the script stops when it is missing.

| Testbench | Checks | Stimulus |
|---|---|---|
| `tb_reset` | Every output bit of `rx_ctrl`, `reg_rdata_o` at all 64 addresses, sampled on every recovered-clock edge from reset through 12 us of bias | Clocks running, demux words from an LFSR |
| `tb_freq_acq` | 72: band steps of 3.0% and 3.6%, VCO starting in band 0 or 31, reference at plus and minus 200 ppm, 4 GHz 0.3% past the midpoint of bands 15 and 16 and near either end, each ending on the nearer band within 700 ppm inside the worst count. A band with half the fine range moves to the next band and ends within 700 ppm. A 7% band gap ends in a flagged failure inside the worst count. One and two band moves each way, forced by a ring step after the band search, reach their band within 700 ppm inside the worst count, also with the codes 12 cycles late. A request held after done repeats the search, which after a 0.8% step of the ring starts again from the upper bits and ends within 700 ppm inside one long window and one search, and the code holds when the request drops the cycle after done. Four repeats on a still ring at -200 ppm stay within 700 ppm, and one repeat follows a 0.1% step to within 700 ppm. The worst count is within 50 us | Counter model of the VCO with a 6% fine range (234 ppm a code), codes reaching it 8 reference cycles late as through `rx_ctrl`, clock edges placed from exact times ([Frequency testbench clocks rounded to 1 ps](notes/tb-freq-acq-clock-rounding.md)) |
| `tb_offset_cal` | 21: trims within 3 mV at zero weight, residual within 3.5 mV at IIR weights 0, 21, 42 and 63 of each sign with a 9 mV IIR pair offset, offsets of -75 and +80 mV flagged as saturated on exactly those slicers, both inside the worst count. Error slicer zero within 3 mV of trip points of +31.3 and -20 mV, and saturated at -63 and +63 for +140 and -140 mV, flagged without a calibration failure | Slicer model with 1 mV noise and 20 words of trim latency, error slicer model with the same noise and 6 words of threshold latency |
| `tb_cdr_int` | 13: gear switch at 512 words, lock, mean fine code within 0.35 of the offset and phase held at plus and minus 200 ppm, clamp of code and accumulator at both rails, no vote on 1010, every transition voted on 0011 | Bang-bang phase model with the CP steps of each gear |
| `tb_seq` | 62: bring-up to run, chg and cal only in their states, every time-out at its count with its code and a restart, lock cleared and acquisition restarted when votes stop in run and when fine is held at a rail, a short visit to a rail tolerated, relock, clear and disable. With a window of 64 cycles, a tolerance of 4 counts, 16 hits and a floor of 4 codes: counts 4 above and below the target held and 5 above and below flagged as code 9, 16 hits held and 15 flagged, a level of 4 held and of 3 and -20 flagged, both as code 10, no hits held while paused and flagged once the pause ends, each within two windows and followed by a restart. Votes are judged before frequency and frequency before the signal, and the monitor bit turns them all off. The Gray decoder and the threshold sign have known answers | Engine model with set delays, recovered-clock count and hits in exact counts a window |
| `tb_prbs` | 9: both generators against a serial model, PRBS7 period, checker sync, 37 and 53 injected errors counted exactly, clear, loss and regain of sync | Serial PRBS model |
| `tb_eq_search` | 15: LMS on the DT tap alone, threshold on the +1 level, clamp at 63, search inside 60% of its time-out, chosen point within 4 mV of the best of the whole 9 by 16 grid, measured edge against the model. With an error slicer at -20 mV and a zero of +10, the port at the LMS code plus 10 and the LMS still on the level. With a zero of +20 and the level out of reach, the port held at +63 and the LMS at 43 with no wind-up. With a zero of -20, a slicer at +40 mV and a 140 mV level, the LMS at 70 and the port at 50. Forced codes plus the zero saturated at -63 and +63 | Channel of 100 mV with a 30 mV first post-cursor and a 12 mV tail of 2 UI |
| `tb_eye_mon` | 29: edges planted at codes from the zero with zeros of +5, -7, 0 and -4, each edge further out in turn, a closed eye, a level beyond each end of the port marked not found, the sweep's length in words, the threshold forced and the LMS held for their counts, a command during a sweep ignored, refusal with the lock low and with the threshold overridden, and an abort on leaving run and on an override | Error slicer of two samples a word with 4 words of threshold latency, levels whose inner value turns up on one sample in four |
| `tb_rx_ctrl` | 21: register reset values, ERRZERO and the monitor registers included, a monitor command busy until taken and then refused for both causes while the lane is off, every override at the ports and in read-back, release, PRBS7 through the demux bit order, injected errors in PRBSERR, generator on `word_o` | Register writes, PRBS7 in demux order |
| `tb_bringup` | 19: power-on to run at plus and minus 200 ppm inside 200 us with no failure, the error slicer zero within 3 mV of trip points of +25 and -17 mV and the threshold less the zero on the +1 level, lock held and PRBS7 clean for 20 us, a threshold override applied raw, a quiet host clearing the lock flag and restarting acquisition, relock, and an edge slicer offset of -80 mV flagged in every pass with an error slicer at -140 mV reading ERRZERO 0x013f | Behavioural VCO with 3.6% band steps driving both clocks, bang-bang phase model with bit slips, slicer trip points and trims, the channel of `tb_eq_search` at the error slicer |

The recorded run of `signoff sim signoff/rx_lane.toml logic --corner tt` (`doc/runs/logic_tt.txt`, commit 7b3eeb8) printed `unknown_outputs = 0` and `module_failures = 0` over 435 checks. In `tb_bringup` the lane locked in 141.3 us at +200 ppm and 142.4 us at -200 ppm, on band 14 with fine 192 and 190, and the quiet host cleared the lock flag after 4.4 us. The error slicer zero was -13 for +25 mV and +8 for -17 mV. These figures come from behavioural SystemVerilog blocks, not from the model or the schematic.

## Closed-loop bench

`bench/logic/closed_loop_bench.cpp` runs the Verilated `rx_ctrl` (built with `ErrSlot` = 2 and its assertions on) inside the link model, from supply-good with the pad common mode at 0 V, on the shipped parameters and time-outs. The lane is made from stated equations (`model/lib/synthetic.cpp`), because the bench runs at no corner: a one-pole front end with a 100 mV main cursor and a 32 mV first post-cursor, taps that settle in 20 ps, an IIR tail per tau code, 32 bands in geometric steps with a 6% fine range, the charge-pump steps of the design (about 1/64 and 1/256 UI a vote), 1 mV rms of slicer noise and slicer trip points of +4, -9, -12, +6 and +3 mV. The error slicer's trip point is moved to +31.3 mV (the largest of the mismatch table, seed maple) in the quiet-host case and to -20 mV in the whole bring-up. Every case has a fixed seed, and its limits are counts or times.

| Case | Checks |
|---|---|
| Band steps of 3.0% and 3.6%, VCO starting in band 0 or 31 with 4 GHz 0.3% above band 29 or band 2, data at +200 and -200 ppm (8 runs) | Each reaches CDR lock (the adapt state) with no failure and inside the bias time-out, on the nearer band, with the fine code more than 8 codes from either rail. 32 checks |
| Calibration that cannot succeed: edge90 trip point at -80 mV, beyond the trim range | Two failures flagged, both code 4 from calibration, the first within the calibration time-out of entering it, and lock never set |
| Host that stops sending at 170 us, after lock with 3.0% band steps at +200 ppm, error slicer at +31.3 mV | At lock, the zero within 3 mV of the trip point and not saturated, the threshold less the zero between 40 and 60 codes and a positive eye edge. Lock flag cleared within two monitor windows, failure code 7, acquisition restarted in the bias state |
| Whole bring-up at -200 ppm, error slicer at -20 mV | Lock inside 200 us, and the search inside 60% of its 173.5 us time-out. At lock, the same error slicer checks as in the quiet-host case |
| Fine code held at a rail: after lock the ring drifts 3% slow at 100 ppm/us | The lock monitor flags code 8 with fine within 8 codes of the rail, the lock flag clears at the failure, and the lane relocks within 200 us of it |
| Quiet host with both taps at zero, on the 18 dB and the 6 dB channel: 3.0% band steps, +200 ppm, both taps overridden through OVREN at lock, to zero on the 18 dB channel and to a DT tap of -8 codes on the 6 dB channel until 140 us, then to zero, host stops at 150 us | No failure from power-on to 150 us, and both tap weights zero at the ports when the host stops. Lock flag cleared within 9.19 us of the last bit (two monitor windows and 1 us), failure code 10, acquisition restarted in the bias state within 11.22 us (one more 1 us hold and 1 us) |
| VCO step of +1% and of -1% at 150 us: 3.6% band steps with 4 GHz 1.5% above band 14, data at +400 and -400 ppm, the model's ring frequency stepped in one go | No failure before the step. Lock flag cleared within 9.19 us of the step, failure code 9, acquisition restarted within 11.22 us, lock back within 200 us of the restart and held for 20 us with no failure |
| Eye-margin monitor on the 18 dB channel, 3.0% band steps at +200 ppm: a command at 20 us, a sweep 2 us after lock, then a command with OVREN bit 5 set, then a sweep cut by a restart | The command in the bias state refused for want of lock. The sweep done, its length within 0.5 us above its 34.8 us of counts, lock held, no bit error in the model's decisions or in PRBSERR, DT and IIR codes unchanged while busy, and the threshold back within a code. Each edge within 2 codes of the model's own eye at the error-slicer instants over the sweep, in codes from the zero. The command with the override refused for that cause, and the restart reported as an abort |
| Eye-margin monitor on the 6 dB channel, otherwise the same | The sweep checks of the 18 dB case |

The tolerance of 2 codes on the edges is 3 sigma of the bench's 1 mV rms slicer noise, which the monitor sees and the model's noise-free eye does not, plus half a code of rounding, at 2 mV a code.

The taps are forced to zero in the quiet-host cases so that the slicers see only noise, as on a channel whose LMS ends with both taps at or near zero. With the taps on, the DFE feedback makes a 1010 pattern and the transitions check trips first, as in the older quiet-host case. The VCO step is a step of the model ring's own frequency, beyond what the bang-bang loop follows. Note that a step of 5% in one go also does not drive the fine code to a rail, so the fine code check needs a drift as slow as the integral path can follow, which is what the rail case uses.

The recorded run (`doc/runs/logic_tt.txt`, commit 7b3eeb8) printed `unknown_outputs = 0`, `module_failures = 0` over 435 checks, `closed_loop_failures = 0` over 76 checks and `failures = 0`. It took 281.1 CPU s on 8 cores loaded with two model records and other work, of which the closed loop took 64.8 s. Every band case reached CDR lock between 56.6 and 58.7 us with the fine code between 141 and 143, about 6 us later than with the 384-cycle search alone, because the bias state now ends with the repeat done at 49.2 us. With the error slicer at +31.3 mV the zero was -16 codes (0.7 mV left), the threshold 29 and the eye edge 42. At -20 mV the zero was +9 (2.0 mV left), the threshold 55 and the eye edge 44. The quiet host cleared the lock flag 7.22 us after the last bit, and the whole bring-up locked at 133.7 us with the search taking 74.6 us. The drift reached the rail and was flagged at 275.8 us with fine 250, and the lane relocked 197.0 us later, close to the limit of 200 us, because the first attempt timed out in the lock state ([Fine resolution of frequency acquisition](notes/freq-acq-fine-resolution.md)). With both taps at zero the quiet host cleared the lock flag 6.74 us after the last bit on the 18 dB channel and 5.72 us on the 6 dB channel, both with code 10. The VCO steps cleared the flag 5.70 us (+1%) and 4.22 us (-1%) after the step with code 9, lock came back 133.1 and 133.2 us after the restart and held for 20 us with no failure. These are figures of the logic on a model lane made from equations, not of the schematic.

The bench found one fault in the logic: at -200 ppm the frequency search ended about 16 codes off the ring's own code and every lock state timed out, because the charge pump stayed in the acquisition gear during the count. `doc/notes/cdr-gear-during-acquisition.md` gives the cause and the fix in `cdr_int`. The behavioural `tb_bringup` could not show it, because its phase model has no proportional pull on the VCO's count.
