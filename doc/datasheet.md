# RX retimer lane datasheet

The lane receives 8 Gb/s NRZ at its pads, equalises it, recovers the clock from the data and delivers 16-bit words at 500 MHz with the recovered clock, a lock flag and a register block. The front end is a 50 ohm termination and a one-stage CTLE into a current-mode summer. A discrete-time (DT) tap and an IIR tap, an RC-shaped feedback current with a tunable time constant, share the cancellation of the first post-cursor. Half-rate StrongARM slicers sample data at 0 and 180 degrees and edges at 90 and 270 degrees from a four-stage ring VCO at 4 GHz, which a bang-bang phase detector steers through a proportional charge pump. An error slicer samples on the even data phase once in four, and a 1:4 demultiplexer hands data, edge and error bits to the training logic at 1 GHz. The training logic (`rx_ctrl`) brings the lane up from power-on, trims the slicers, sets the band and fine code of the VCO, closes the CDR's integral path and searches the share between the two taps and the IIR time constant for the tallest eye. The analog part is a pre-layout schematic on the ASAP7 kit at 0.7 V, and the logic is synthesisable SystemVerilog.

![Block diagram of the lane and its training logic](block_diagram.png)

The analog lane is the subcircuit `rx_lane` in `analog/rx_lane.sp`, and the logic is the module `rx_ctrl` in `rtl/`. Dashed in the diagram, `rx_ctrl` is not part of the transistor deck. In the benches its codes and controls are DC levels, and the link model runs it in closed loop.

## Operating conditions

| Condition | Value |
|---|---|
| Data rate | 8 Gb/s NRZ |
| Supply (`vdd`) | 0.7 V, 0.665 to 0.735 V |
| Junction temperature | -40 to 125 C |
| Reference clock | 250 MHz at `refclk` and `clk_ref_i` |
| Reference current | 20 uA into `iref` |
| Channels tested | The project's own 6 dB and 18 dB RLGC traces at 4 GHz, with 100 nF coupling capacitors and 200 fF pads at both ends |
| Far end | 800 mVppd into 100 ohm, 25 ps edges |

The corners are tt (0.700 V, 25 C), ss_hot (0.665 V, 125 C), ss_cold (0.665 V, -40 C) and ff_cold (0.735 V, -40 C). Every resistor and capacitor of the IP is scaled by 1.2 at both ss corners and by 0.8 at ff_cold. No compliance with any standard is claimed.

## Ports

### Analog lane

`rx_lane` has one port a code bit, at CMOS levels (0 or `vdd`), with bit 0 the least significant. The last column names the `rx_ctrl` port that drives or receives each one.

| Port | Direction | Width | Meaning | rx_ctrl port |
|---|---|---|---|---|
| `pad_p`, `pad_n` | in | 2 | Differential data from the coupling capacitors, terminated 50 ohm a side to the lane's own common mode (about 0.50 V at tt) | |
| `iref` | in | 1 | 20 uA reference current into the IP | |
| `refclk` | in | 1 | 250 MHz reference. In the transistor deck it ends on wire load, because the logic is not in the deck | `clk_ref_i` |
| `cal` | in | 1 | High opens the series switches from the pads and ties the CTLE inputs to the common mode, for offset calibration | `cal_o` |
| `chg` | in | 1 | High drives both pads to the common mode, so the coupling capacitors charge fast after power-on | `chg_o` |
| `en` | in | 1 | Low holds every latch and flop in one state and stops the VCO. The rising edge starts the ring | `en_o` |
| `gear` | in | 1 | Charge-pump gear: 1 acquisition (about 1/64 UI a vote), 0 tracking (about 1/256 UI a vote) | `gear_o` |
| `dw0`..`dw5` | in | 6 | DT tap weight magnitude | `dt_weight_o` |
| `dsgn` | in | 1 | DT tap sign, 1 negates the weight | `dt_sign_o` |
| `iw0`..`iw5` | in | 6 | IIR tap weight magnitude | `iir_weight_o` |
| `isgn` | in | 1 | IIR tap sign, 1 negates the weight | `iir_sign_o` |
| `it0`..`it3` | in | 4 | IIR time constant code, 0 shortest to 15 longest | `iir_tau_o` |
| `et0`..`et5` | in | 6 | Trim of the even data slicer (`ck0`). Bits 4..0 are the magnitude in steps of about 2 mV and bit 5 makes it negative | `trim_even_o` |
| `ot0`..`ot5` | in | 6 | Trim of the odd data slicer (`ck180`), coded as `et` | `trim_odd_o` |
| `xt0`..`xt5` | in | 6 | Trim of the edge slicer on `ck90`, coded as `et` | `trim_edge90_o` |
| `yt0`..`yt5` | in | 6 | Trim of the edge slicer on `ck270`, coded as `et` | `trim_edge270_o` |
| `h0`..`h6` | in | 7 | Error slicer threshold. Bits 5..0 are the magnitude in steps of about 2 mV and bit 6 makes it negative | `err_thr_o` |
| `b0`..`b4` | in | 5 | VCO band. The frequency rises with the code | `band_o` |
| `f0`..`f7` | in | 8 | Fine DAC code of the VCO. The frequency rises with the code | `fine_o` |
| `dout0`..`dout15` | out | 16 | Demux word. `dout0..3` are even data bits in time order, `dout4..7` odd data bits with `dout(4+i)` received right after `dout(i)`, `dout8..11` the edges between `dout(i)` and `dout(4+i)`, `dout12..15` the edges after `dout(4+i)` | `dmx_i` |
| `errq` | out | 1 | Error decision, taken on the same `ck0` edge as the even bit in `dout2` | `err_i` |
| `clk1g` | out | 1 | 1 GHz demux clock (`ck0`/4). Every demux output changes within 150 ps after its rising edge | `clk_1g_i` |
| `clk500` | out | 1 | Recovered 500 MHz clock (`ck0`/8), aligned with `clk1g` | `clk_rec_i` |
| `vdd`, `vss` | supply | 2 | Supply and ground | |

| Parameter | Default | Meaning |
|---|---|---|
| `dvt_xctle`, `dvt_xsum`, `dvt_xdt`, `dvt_xiir`, `dvt_xse`, `dvt_xso`, `dvt_xsx`, `dvt_xsy`, `dvt_xerr` | 0 | Input-pair offset in volts of the CTLE, summer, both taps and the five slicers. The benches set them from the mismatch table |
| `wfb` | 2 | Multiplier of the 0.15 fF wire load on the summer and DT feedback nets |

### Training logic

`rx_ctrl` runs on three clocks: the 250 MHz reference for the registers and the sequencer, the 1 GHz demux clock for one input stage, and the recovered 500 MHz clock for the data engines. Every code output is a flop with an asynchronous reset, so no output can glitch. The register port is on `clk_ref_i`.

| Port | Direction | Width | Clock | Reset | Meaning |
|---|---|---|---|---|---|
| `clk_ref_i` | in | 1 | | | 250 MHz reference |
| `rst_ref_ni` | in | 1 | ref | | Power-on reset, active low, asserted asynchronously. The other two domains release it through their own synchronisers |
| `clk_1g_i` | in | 1 | | | Demux clock |
| `dmx_i` | in | 16 | 1g | | `dout0`..`dout15` |
| `err_i` | in | 1 | 1g | | `errq`, paired with the even data bit in slot `ErrSlot` |
| `clk_rec_i` | in | 1 | | | Recovered 500 MHz clock |
| `word_o` | out | 16 | rec | 0 | Two demux words of data, first bit received in bit 0, or the PRBS generator when CTRL bit 5 is set |
| `lock_o` | out | 1 | ref | 0 | Lock flag, set in the run state only |
| `reg_addr_i` | in | 6 | ref | | Register address |
| `reg_wdata_i` | in | 16 | ref | | Write data |
| `reg_we_i` | in | 1 | ref | | Write enable, sampled on `clk_ref_i` |
| `reg_rdata_o` | out | 16 | ref | | Read data, combinational from `reg_addr_i` |
| `en_o` | out | 1 | ref | 0 | VCO run and release of the state-holding cells |
| `chg_o` | out | 1 | ref | 0 | Fast charge of the pads, high in the bias state |
| `cal_o` | out | 1 | ref | 0 | Calibration short, high during offset calibration |
| `iir_hold_o` | out | 1 | ref | 0 | Holds the IIR filter input during offset calibration. It drives the lane's `iir_hold` |
| `gear_o` | out | 1 | rec | 1 | Charge-pump gear, 1 acquisition and 0 tracking |
| `band_o` | out | 5 | ref | 16 | VCO band |
| `fine_o` | out | 8 | rec | 128 | Fine DAC code |
| `dt_weight_o`, `dt_sign_o` | out | 6, 1 | rec | 0 | DT tap magnitude and sign |
| `iir_weight_o`, `iir_sign_o`, `iir_tau_o` | out | 6, 1, 4 | rec | 0, 0, 8 | IIR tap magnitude, sign and time constant code |
| `trim_even_o`, `trim_odd_o`, `trim_edge90_o`, `trim_edge270_o` | out | 6 each | ref | 0 | Slicer trims, bits 4..0 magnitude, bit 5 negative |
| `err_thr_o` | out | 7 | rec | 0 | Error threshold, bits 5..0 magnitude, bit 6 negative |

The parameter `ErrSlot` (0 to 3, default 2) is the demux slot whose even data bit `errq` is paired with, and 2 matches the demux of `analog/rx_lane.sp`. The other parameters of `rx_ctrl` set the counts of the engines, and every time-out is computed from them. You should keep their defaults, on which every figure below was taken.

## Registers

The registers are 16 bits wide on the reference clock. Addresses not listed read 0, writes to read-only addresses are ignored, and bits not listed read 0. The reset column gives the value while `rst_ref_ni` is asserted. A read-only field follows the logic, so it changes as soon as the bring-up starts.

| Address | Register | Bits | Field | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | rw | 1 | Runs the bring-up. Clearing it returns the lane to the off state with every analog control low |
| | | 1 | monitor | rw | 1 | Lock monitor in the run state |
| | | 2 | adapt in run | rw | 1 | The LMS keeps adapting in the run state |
| | | 3 | prbs31 | rw | 0 | PRBS31 (x^31 + x^28 + 1) when set, PRBS7 (x^7 + x^6 + 1) when clear |
| | | 4 | prbs check | rw | 1 | PRBS checker on the received data |
| | | 5 | prbs generator | rw | 0 | `word_o` carries the PRBS generator instead of the received data |
| 0x01 | CMD | 0 | restart | write 1 | 0 | Returns to the bias state from any state but off |
| | | 1 | clear failure | write 1 | 0 | Clears the failure code in FAIL. The state field of FAIL is kept |
| | | 2 | clear errors | write 1 | 0 | Clears PRBSERR |
| 0x02 | STATUS | 0 | lock | ro | 0 | Same as `lock_o` |
| | | 3..1 | state | ro | 0 | 0 off, 1 bias, 2 cal, 3 lock, 4 adapt, 5 run, 6 fail |
| | | 4 | failure | ro | 0 | The failure code in FAIL is not 0 |
| | | 5 | frequency out of reach | ro | 0 | Frequency acquisition ended in failure, only while that state lasts |
| | | 6 | trim saturated | ro | 0 | Offset calibration ended with a trim at a rail, only while that state lasts |
| | | 7 | cdr locked | ro | 0 | The CDR has declared lock |
| | | 8 | gear | ro | 1 | Charge-pump gear in use, 1 acquisition |
| | | 9 | prbs synchronised | ro | 0 | The PRBS checker runs its own register |
| | | 10 | calibration done | ro | 0 | Offset calibration is done |
| | | 11 | search done | ro | 0 | The share and time constant search is done |
| 0x03 | FAIL | 3..0 | code | ro | 0 | Last failure code (see below) |
| | | 6..4 | state | ro | 0 | State that failed, coded as in STATUS |
| 0x04 | RESTARTS | 15..0 | restarts | ro | 0 | Restarts after a failure since reset, saturating at 65535. A restart from CMD is not counted |
| 0x05 | BANDFINE | 4..0 | band | ro | 16 | Band at `band_o` |
| | | 15..8 | fine | ro | 128 | Fine code at `fine_o` |
| 0x06 | DT | 5..0 | weight | ro | 0 | DT weight at the port |
| | | 6 | sign | ro | 0 | DT sign at the port |
| 0x07 | IIR | 5..0 | weight | ro | 0 | IIR weight at the port |
| | | 6 | sign | ro | 0 | IIR sign at the port |
| | | 11..8 | tau | ro | 8 | IIR time constant code at the port |
| 0x08 | ERRTHR | 6..0 | threshold | ro | 0 | Error threshold at the port, bits 5..0 magnitude and bit 6 negative. Outside calibration and without an override it is the LMS or search threshold plus ERRZERO, held within -63 to +63 |
| 0x09 | TRIMDATA | 5..0 | even | ro | 0 | Trim of the even data slicer at the port |
| | | 13..8 | odd | ro | 0 | Trim of the odd data slicer at the port |
| 0x0a | TRIMEDGE | 5..0 | edge90 | ro | 0 | Trim of the `ck90` edge slicer at the port |
| | | 13..8 | edge270 | ro | 0 | Trim of the `ck270` edge slicer at the port |
| 0x0b | CALSAT | 11..0 | saturated | ro | 0 | Bit 4p+s is set when slicer s (0 even, 1 odd, 2 edge90, 3 edge270) ended at a rail in pass p (0 at IIR weight 0, 1 at +63, 2 at -63) |
| 0x0c | PRBSERR | 15..0 | errors | ro | 0 | PRBS bit errors, saturating at 65535 |
| 0x0d | EYEMARGIN | 6..0 | edge | ro | 0 | Inner eye edge that the search found at the chosen point, a two's complement threshold code in steps of about 2 mV. It reads -63 (0x41) once the recovered clock runs and until the search has found an edge |
| | | 11..8 | share | ro | 0 | Chosen share, in eighths of the total weight taken by the IIR tap |
| | | 15..12 | tau | ro | 8 | Chosen IIR time constant code |
| 0x0e | ERRZERO | 6..0 | zero | ro | 0 | Threshold code at which the error slicer trips half ones with the input shorted, found in calibration. Bits 5..0 are the magnitude and bit 6 makes it negative |
| | | 8 | saturated | ro | 0 | The zero search ended at -63 or +63, so the error slicer's offset is beyond the threshold range. Calibration does not fail on it |
| 0x10 | OVREN | 0 | band | rw | 0 | `band_o` from OVRBAND |
| | | 1 | fine | rw | 0 | `fine_o` from OVRBAND |
| | | 2 | dt | rw | 0 | DT weight and sign from OVRDT |
| | | 3 | iir | rw | 0 | IIR weight, sign and time constant from OVRIIR |
| | | 4 | trims | rw | 0 | All four trims from OVRTRIMD and OVRTRIME |
| | | 5 | threshold | rw | 0 | Error threshold from OVRTHR |
| | | 6 | gear | rw | 0 | Gear from OVRTHR |
| 0x11 | OVRBAND | 4..0 | band | rw | 16 | Band override |
| | | 15..8 | fine | rw | 128 | Fine override |
| 0x12 | OVRDT | 5..0 | weight | rw | 0 | DT weight override |
| | | 6 | sign | rw | 0 | DT sign override |
| 0x13 | OVRIIR | 5..0 | weight | rw | 0 | IIR weight override |
| | | 6 | sign | rw | 0 | IIR sign override |
| | | 11..8 | tau | rw | 8 | IIR time constant override |
| 0x14 | OVRTRIMD | 5..0 | even | rw | 0 | Even data trim override |
| | | 13..8 | odd | rw | 0 | Odd data trim override |
| 0x15 | OVRTRIME | 5..0 | edge90 | rw | 0 | `ck90` edge trim override |
| | | 13..8 | edge270 | rw | 0 | `ck270` edge trim override |
| 0x16 | OVRTHR | 6..0 | threshold | rw | 0 | Error threshold override, bits 5..0 magnitude and bit 6 negative. It reaches the port as written, without ERRZERO, so add ERRZERO yourself to place a threshold from the slicer's own zero |
| | | 8 | gear | rw | 0 | Gear override |
| 0x18 | MONCMD | 0 | sweep | write 1 | 0 | Starts an eye-margin sweep. It is refused while the lock flag is low or OVREN bit 5 is set, and ignored during a sweep |
| 0x19 | MONSTAT | 0 | busy | ro | 0 | A command is on its way or a sweep runs |
| | | 1 | done | ro | 0 | The last sweep ended and its edges are valid |
| | | 2 | refused | ro | 0 | The last command was refused |
| | | 3 | aborted | ro | 0 | The last sweep stopped because the lock flag fell or the threshold was overridden. Its edges are not valid |
| | | 4 | not locked | ro | 0 | The last command was refused because the lock flag was low |
| | | 5 | overridden | ro | 0 | The last command was refused because OVREN bit 5 was set |
| 0x1a | MONUPPER | 7..0 | edge | ro | 0 | Upper inner edge of the last sweep, the highest threshold below which no +1 sample fell, in two's complement codes from ERRZERO |
| | | 8 | found | ro | 0 | A +1 sample was reached inside the threshold range. When clear, the edge is the end of the range |
| 0x1b | MONLOWER | 7..0 | edge | ro | 0 | Lower inner edge of the last sweep, the lowest threshold above which no -1 sample lay, in two's complement codes from ERRZERO |
| | | 8 | found | ro | 0 | A -1 sample was reached inside the threshold range. When clear, the edge is the end of the range |

The register reset values are therefore CTRL 0x0017, STATUS 0x0100, BANDFINE 0x8010, IIR 0x0800, EYEMARGIN 0x8000, OVRBAND 0x8010, OVRIIR 0x0800 and 0 for every other register. An override reaches its port within about 20 ns of setting its OVREN bit, because the recovered-clock codes cross from the reference domain through a handshake. Clearing the bit returns the port to its engine.

| Failure code | Meaning |
|---|---|
| 1 | Bias state time-out |
| 2 | Frequency out of reach: a band at the end of its range, or a third band move |
| 3 | Calibration time-out |
| 4 | A trim saturated in calibration (see CALSAT) |
| 5 | Lock state time-out |
| 6 | Adaptation time-out |
| 7 | No qualified transitions in run |
| 8 | Fine code held within 8 codes of a rail in run |
| 9 | Recovered clock off frequency in run: more than 8 counts (0.39%) away from 2048 in a window of 4.1 us |
| 10 | No signal in run: fewer than 64 error slicer hits on +1 decisions in a window, or the adapted threshold less ERRZERO below 4 codes |

## Eye-margin monitor

The monitor measures the vertical eye at the error slicer while the lane carries traffic. Write 1 to MONCMD while the lane is in run, poll MONSTAT until busy clears, and read MONUPPER and MONLOWER if done is set. The logic holds the LMS weights and threshold, sweeps the error threshold through every code of the port from -63 to +63, and then hands the threshold back to the LMS. The data slicers, the taps and the CDR are not touched, so the sweep causes no bit error. Each code is observed for 128 words (256 error samples), and a sweep always takes 34.8 us, counted in recovered-clock words.

The upper edge is the highest threshold below which no +1 sample fell, and the lower edge the lowest threshold above which no -1 sample lay. Both are codes from the error slicer's zero (ERRZERO), so their difference is the inner eye opening in codes whatever the slicer's own offset. The logic does not know the size of a code. To convert to millivolts, multiply by the threshold step of the corner that you run at, from the error slicer bench:

| Corner | Threshold step (mV a code, schematic) | Record |
|---|---|---|
| tt | 3.285 | `doc/runs/err_slicer_tt.txt`, af3bb2f |
| ss_hot | 3.148 | `doc/runs/err_slicer_ss_hot.txt`, af3bb2f |
| ss_cold | 3.072 | `doc/runs/err_slicer_ss_cold.txt`, af3bb2f |
| ff_cold | 3.397 | `doc/runs/err_slicer_ff_cold.txt`, af3bb2f |

The step spreads by 10% over the corners, and within a corner the DNL is under 0.05 LSB. A register holding the step would only hold a constant that you wrote, so the logic has none. An edge whose found bit is clear lies beyond the threshold range and reads the end of it, which is 63 codes from the port's zero less ERRZERO.

A command is refused, with the cause in MONSTAT, while the lock flag is low or the threshold is overridden. A sweep stops with the aborted bit set when the lane leaves run or when you set OVREN bit 5 during it. The monitor uses the error slicer alone, so you should not rely on error-slicer statistics of other engines during the 34.8 us.

The monitor does not see everything that affects the bit error rate:

- The error slicer samples only the even data phase, on every fourth `ck0` edge, so it sees one bit in eight. The odd slicer's eye and offset are not measured.
- It samples at the `ck_err` instant, within 2 ps of `ck0` in the lane records, and only there, so the edges are the vertical eye at one phase. The eye width and the sampling phase margin are not measured.
- The levels are taken at the summer through the error slicer's own input pair, so the data slicers' residual offsets after trim are not in the result, while the error slicer's is removed only to the resolution of its zero.
- Each level is split by the decision of the even data slicer. A bit that the lane gets wrong is counted on the wrong side, so the edges describe a working lane only.
- A dwell of 256 samples sees every bit of a PRBS7 period twice but only a small part of the patterns of PRBS31 or live traffic, so the edges are those of the patterns seen, not of a low error rate. Noise at the error slicer moves the edges inward, by up to one code for 1 mV rms in the model.
- The result is the eye with the taps at their adapted codes. The monitor does not search the share or the time constant.

## Bring-up

You must hold `en` low while the supply and the bias come up, so that the lane has one DC state and the ring stands still. `rx_ctrl` does this by itself, because `en_o` is low in reset and in the off state. Apply the supply, the 20 uA reference current and the 250 MHz reference, and release `rst_ref_ni`. The enable bit of CTRL resets to 1, so the lane then starts without any register write. The bias settles within a few hundred nanoseconds of the supply (see the bias table under Results), well inside the first state.

Each state drives the analog controls shown and leaves on its condition, or fails at its time-out. The durations are those of a normal bring-up on the logic's counts at the default parameters, and every time-out is twice the state's worst-case count.

| State | Controls high | Leaves when | Normal duration | Time-out | Failure codes |
|---|---|---|---|---|---|
| Off | none | CTRL enable is set | | none | |
| Bias | `en`, `chg` | the common-mode wait of 40 us is over and frequency acquisition is done | 49.2 us | 170 us | 1, 2 |
| Cal | `en`, `cal`, `iir_hold` | offset calibration is done | 5.7 us | 11.5 us | 3, 4 |
| Lock | `en` | the CDR declares lock | 1.5 us | 6.1 us | 5 |
| Adapt | `en` | the share and time constant search is done | 84 us | 174 us | 6 |
| Run | `en`, lock | never, unless the lock monitor trips | | | 7 to 10 |
| Fail | `en` | 1 us has passed, then back to bias with RESTARTS counted | 1 us | | |

In the bias state `chg` charges the coupling capacitors, and frequency acquisition searches the band with the fine code at 128, then the fine code, in windows of the reference clock. The upper fine bits are searched in short windows, and a fine code bound for within 8 codes of a rail moves the band, at most twice. The last 16 codes are searched in windows of 4.1 us, which put the fine code within 700 ppm of the ring's own code for fine steps up to 700 ppm. Those codes are searched again until the common-mode wait is over, so the state lasts 49.2 us without a band move, 40.6 us with one and 48.6 us with two. In calibration the trims are searched at IIR weights 0, +63 and -63, and the trim in use then follows the IIR weight. A last pass at IIR weight 0 finds the error slicer's zero, which the logic then adds to every error threshold it sets. The CDR starts in the acquisition gear for 1 us and then tracks. The search visits 22 points of share and time constant at most, with the LMS adapting the total first post-cursor weight and the error threshold at each. The whole sequence takes about 141 us on these counts. The lock flag then rises, and the data on `word_o` can be used.

In the closed loop of the link model, the lock flag rose between 122.492 and 141.356 us after supply-good at the four corners on both channels, free and with one or two band moves forced each way (model, `doc/runs/model_*.txt`, commit 7b3eeb8, detailed under Results). The bias state's time-out of 170 us covers the common-mode wait, one long window of a repeat and a whole fine search with two band moves, and a healthy lane does not reach it.

In run the lock monitor judges windows of 4.1 us. The lane fails with code 7 when a window holds fewer than 16 qualified transitions of the logic's own phase detector, with code 9 when the recovered clock is off the reference by more than 0.39% over the window, and with code 10 when the error slicer sees no signal above its adapted threshold. It fails with code 8 when the fine code stays within 8 codes of a rail for a whole window. Each clears the lock flag within two windows (8.2 us) and restarts from bias 1 us later. The signal check skips any window in which the error threshold was overridden through OVRTHR or set by the search. You must clear CTRL bit 1 before you override the band or the fine code on purpose.

To check the link, leave the PRBS checker on (CTRL bit 4) with the far end sending PRBS7, and read PRBSERR after lock. Write CMD bit 2 to clear the count. To take the codes by hand, write the override registers first and then set their bits in OVREN.

## Results

Every figure below comes from a record in `doc/runs/`, which holds the commit that it ran on, the command, every figure the bench printed and the CPU seconds. Each table names the record of every row and says whether its figures are schematic or model. No layout exists yet, so no figure is from an extracted layout. The lane records `doc/runs/lane_CORNER_merged.txt` ran on commit 394c3fa (recorded as `lane_CORNER.txt` and kept under this name beside the earlier records of commit d97c8f1, which `README.md` cites) at tt, ss_hot, ss_cold and ff_cold, all four at once on 8 cores, each running its characterisation itself (1 819 to 2 014 CPU s a bench), on the product with the tail-free first stage of `clkbuf` and the demux whose flops make their own complement clocks, the lock flag's run checks, the band table, the acquisition that ends in 1024-cycle windows and the eye-margin monitor. The model records ran on commit 7b3eeb8, with the same circuits, the band table from its own deck and frequency acquisition that ends in 1024-cycle fine windows. The dfe records ran on commit e9a4224 and the VCO records on commits 609a2b6, f4c5676 and 358a7dd, with the same clock buffer and demux, and the demux records ran on commit 889e97b. The slicer, err_slicer and summer records ran on commit df613bf, the bias records on commit 61ae43f and the logic record on commit ad7b355. The summer, dfe, lane and model records carry the doubled wire loads of the summer and DT feedback nets and the re-sized `dfe_sel` described under Wire loads. The lane and model records also hold 0.15 fF on the vote gate outputs of `bbpd` and 0.3 fF on the latch outputs of `err_slicer`, which let the lane run through at ff_cold. ngspice's devices are silent in transient, so an error count on the schematic proves no low error rate, and each count gives the bits compared.

### Lane on the schematic

The lane bench trains its codes on the model of its corner and runs the whole transistor lane on those codes, with the input-pair offsets of mismatch seed alder on the CTLE, summer, both taps and all five slicers. A short probe deck of the lane and source, with the demux and divider held as their clock loads, first measures the phase between the ring and the first transitions at the summer, and the source of the full run is moved by that phase, so the run starts close to the phase that the loop locks at. The full run sends 168 bits of PRBS7 through the 18 dB channel (167 at ss_hot), compares 136 of them after a 20-bit preamble in the acquisition gear, and measures the eye at the summer output at the data sampling instants over the same bits. The open-loop model then runs the same bits on the same codes with no noise and no jitter, and the bench counts the bits that the model decides otherwise than the lane.

| Corner | Errors (schematic) | Eye height (mVppd, schematic) | Eye width (UI, schematic) | Eye centre from the sampling instant (UI, schematic) | Start phase found by the probe (UI, schematic) | Votes up, down (schematic) | Energy (pJ/bit, schematic) | Supply current (mA, schematic) | Eye height (mVppd, model) | Errors (model) | Model against lane, eye height (%) | Record |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | 0, over 127 bits or more | 40 or more at ss_hot and ss_cold | 0.35 or more at ss_hot and ss_cold | | | | 1.5 or less at tt | | | | 20 or less | |
| tt | 0 of 136 bits | 155.2 | 0.824 | -0.022 | -0.175 | 16, 18 | 0.411 | 4.69 | 169.1 | 0 of 136 bits | 9.0 | `doc/runs/lane_tt_merged.txt`, 394c3fa |
| ss_hot | 0 of 136 bits | 139.5 | 0.846 | -0.006 | +0.355 | 17, 17 | 0.330 | 3.97 | 146.1 | 0 of 136 bits | 4.8 | `doc/runs/lane_ss_hot_merged.txt`, 394c3fa |
| ss_cold | 0 of 136 bits | 183.3 | 0.804 | -0.004 | -0.286 | 16, 18 | 0.315 | 3.79 | 197.2 | 0 of 136 bits | 7.6 | `doc/runs/lane_ss_cold_merged.txt`, 394c3fa |
| ff_cold | 0 of 136 bits | 159.6 | 0.801 | -0.037 | -0.035 | 16, 19 | 0.537 | 5.84 | 162.6 | 0 of 136 bits | 1.9 | `doc/runs/lane_ff_cold_merged.txt`, 394c3fa |


The model decided every bit that it shares with the lane as the lane did, 0 of 128, 129, 129, 128 at tt, ss_hot, ss_cold and ff_cold (project row `model_decisions`, the model against the schematic). Its `ck_err` skew, taken from its clock deck on the lane's clock loads, was -1.21, -1.84, -1.68, -0.58 ps at tt, ss_hot, ss_cold and ff_cold, against -1.36, -1.73, -1.15, -1.08 ps on the lane's own clocks, so the two differ by 0.15, 0.11, 0.53, 0.50 ps (project row `model_err_skew`, at most 1 ps).

The 16 errors in 136 bits that the lane made at ff_cold on commit 02d42ef were fixed by demux flops that make their complement clocks from their own clocks, so that an overlap of `ck0` and `ck180` no longer turns on the master and slave of one flop at once, and by a `clkbuf` that restores the slicer clocks at mid-swing and brings their duty back to about 50% ([Demux flops clocked by overlapping phases](notes/demux-opposite-phase-complement.md), [Slicer clocks restored at mid-swing](notes/clkbuf-mid-swing.md)).

The probe is there because the start phase between the ring and the data is an accident of the bench, set by the channel's delay against the ring's start-up, while the lock from any phase is shown by the closed loop on the model ([Start phase of the lane at ss_hot](notes/lane-start-phase.md)). The runs without the probe are kept. In them the lane at ss_hot started 0.4 UI from its lock phase, and the acquisition gear pulled that in at about 0.003 UI a bit. With a 32-bit preamble it made 0 errors in 128 bits but opened only 68.3 mVppd, and `model_agreement` was missed at 117.8% (schematic, `doc/runs/lane_ss_hot_p32.txt`, f24fa1d). With a 64-bit preamble it made 0 errors in 128 bits, opened 107.7 mVppd and missed at 37.4% (schematic, `doc/runs/lane_ss_hot_p64.txt`, 2527bb0). The 64-bit runs at tt, ss_cold and ff_cold made 0 errors in 136 bits each (schematic, `doc/runs/lane_CORNER_p64.txt`, 2527bb0).

The codes that each lane ran on were found by `rx_ctrl` in closed loop on the model of its corner, with 1 mV rms of slicer noise and 0.01 UI rms of random jitter, from one bring-up on the 18 dB channel starting in band 0. The band the logic chose was measured around its fine code and the loop rerun on the corrected table, so the passes column counts those runs.

| Corner | Band | Fine | DT weight | IIR weight, tau code | Trims (even, odd, edge90, edge270) | Error threshold | Passes | Lock (us, model) | Errors after lock (model) | Record |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 19 | 113 | +12 | +2, 1 | -4, +4, +4, -5 | 27 | 2 | 131.144 | 0 of 80 000 bits | `doc/runs/lane_tt_merged.txt`, 394c3fa |
| ss_hot | 28 | 161 | +15 | +2, 1 | -4, +4, +5, -5 | 26 | 3 | 131.156 | 0 of 80 000 bits | `doc/runs/lane_ss_hot_merged.txt`, 394c3fa |
| ss_cold | 27 | 140 | +6 | +1, 1 | -4, +4, +5, -5 | 32 | 2 | 131.668 | 0 of 80 000 bits | `doc/runs/lane_ss_cold_merged.txt`, 394c3fa |
| ff_cold | 5 | 133 | +13 | +2, 9 | -4, +3, +4, -5 | 25 | 2 | 140.816 | 0 of 80 000 bits | `doc/runs/lane_ff_cold_merged.txt`, 394c3fa |

### Lane on the 6 dB channel

`make lane-short` runs the lane at tt and ss_hot on the 6 dB channel, each corner training its own codes on that channel. The records below ran on commit 9861a51, with the start-phase probe and a 64-bit preamble, with 211 and 212 bits simulated and 136 compared. The 6 dB channel keeps the longer preamble because its acquisition gear dithers by about the 0.05 UI tolerance ([Phase not settled at the end of a 32-bit preamble on the 6 dB channel](notes/lane-phase-6db-preamble.md)).

| Corner | Errors (schematic) | Eye height (mVppd, schematic) | Eye width (UI, schematic) | Eye centre from the sampling instant (UI, schematic) | Start phase found by the probe (UI, schematic) | Votes up, down (schematic) | Eye height (mVppd, model) | Errors (model) | Model against lane, eye height (%) | Band, fine | DT weight | IIR weight, tau code | Lock, 6 dB (us, model) | Record |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | 0, over 127 bits or more | 40 or more at ss_hot | 0.35 or more at ss_hot | | | | | | 20 or less | | | | 200 or less | |
| tt | 0 of 136 bits | 241.9 | 0.879 | +0.046 | -0.448 | 14, 20 | 246.1 | 0 of 136 bits | 1.7 | 19, 113 | 0 | -1, 5 | 132.136 | `doc/runs/lane_tt_short6db.txt`, 9861a51 |
| ss_hot | 0 of 136 bits | 226.6 | 0.869 | +0.053 | +0.148 | 14, 19 | 232.4 | 0 of 136 bits | 2.5 | 28, 161 | 0 | 0, 1 | 123.484 | `doc/runs/lane_ss_hot_short6db.txt`, 9861a51 |

The closed loop that trained each corner's codes made no error in 80 000 bits after lock. The phase settled within 0.05 UI by bit 12 at both corners. The runs of commit f24fa1d, without the probe, also made no error in 136 bits (241.2 and 226.6 mVppd), but at tt the phase was still 0.15 UI from its settled value when the preamble ended, with all 34 votes up. Those records are in the history of `doc/runs/lane_tt_short6db.txt`.

### Link model

The model bench characterises the blocks on the schematic at its corner and then runs `rx_ctrl` in closed loop on the model, from supply-good, on the 18 dB and 6 dB channels. On each channel the lock time is the worst of a free run and four runs in which the ring steps after the band search so that the fine search must move the band once or twice, up or down. Every run assumes the slicer noise and random jitter on every slicer clock given in the table. The margin at 1e-12 is an estimate from those assumptions. It is half the inner opening at the data instants over 80 000 bits after lock, read 7.03 sigma of jitter either side of each instant, less 7.03 sigma of noise. The offset and jitter lists of the bench end at 400 ppm and 0.8 UIpp, so those figures mean at least that much. A frequency offset counts as held, and a jitter step as tolerated, when the lane runs 10 us at it with no error and no loss of lock.

| Corner | Lock, 18 dB (us, model) | Lock, 6 dB (us, model) | Offset held, either sign (ppm, model) | Jitter tolerance at 4 MHz (UIpp, model) | Estimated margin at 1e-12, 18 dB (mV, model) | Errors after lock (model) | Slicer noise assumed (mV rms) | Random jitter assumed (UI rms) | Record |
|---|---|---|---|---|---|---|---|---|---|
| Limit | 200 or less | 200 or less | 200 or more | 0.4 or more (stretch) | 0 or more (stretch) | | | | |
| tt | 131.148 | 139.688 | 400 | 0.8 | 72.0 | 0 of 80 000 bits in each of 10 bring-ups | 1 | 0.01 | `doc/runs/model_tt.txt`, 7b3eeb8 |
| ss_hot | 131.680 | 140.728 | 400 | 0.8 | 59.9 | 0 of 80 000 bits in each of 10 bring-ups | 1 | 0.01 | `doc/runs/model_ss_hot.txt`, 7b3eeb8 |
| ss_cold | 140.716 | 132.684 | 400 | 0.8 | 85.3 | 0 of 80 000 bits in each of 10 bring-ups | 1 | 0.01 | `doc/runs/model_ss_cold.txt`, 7b3eeb8 |
| ff_cold | 141.356 | 140.208 | 400 | 0.8 | 68.2 | 0 of 80 000 bits in each of 10 bring-ups | 1 | 0.01 | `doc/runs/model_ff_cold.txt`, 7b3eeb8 |

No bring-up had a restart, and every forced case made exactly the band moves that it forces. The lock times of a corner differ by up to 18 us. About 8.6 us of that comes from the end of the bias state, at 49.2 us in a free run, 40.6 us with one band move and 48.6 us with two, and the rest from the points that the share and time constant search visits.

Mismatch seed maple puts the error slicer at +31.3 mV, the largest offset of the table. The model bench at ss_cold on that seed, with the zero search, locked at 135.308 us on the 18 dB channel and 126.136 us on the 6 dB channel with no restart, held 400 ppm and 0.8 UIpp and estimated a margin of 85.3 mV (model, `doc/runs/model_ss_cold_maple.txt`, 7cf3f59). The zero was -16 codes on the 18 dB channel and -17 on the 6 dB channel, and the thresholds at lock 39 and 45, so both channels adapted with the threshold 55 and 62 codes above the slicer's own zero. The search on the 18 dB channel visited every refinement point and took 83.7 us, against 74.6 us in a run of the same seed before the zero search, which ended on a different point. That run is not recorded. Its decks were then shared, so the record's 35.6 CPU s do not include the characterisation.

### Slicer

The slicer bench measures the trim range of the data slicer without mismatch, and the offset left after calibration for each of the 16 seeds of the mismatch table (10 mV sigma), at the calibration and run common modes of the summer. A decision counts as unsettled when `q` lies between 10% and 90% of the supply 120 ps after the clock starts to rise.

| Corner | Trim range, positive (mV, schematic) | Trim range, negative (mV, schematic) | Trim step (mV, schematic) | Residual offset, worst of 16 seeds (mV, schematic) | Worst seed | Seeds with a saturated trim | Unsettled decisions | Record |
|---|---|---|---|---|---|---|---|---|
| Limit | 40 or more | 40 or more | | 12 or less | | | | |
| tt | 62.53 | 62.28 | 2.013 | 2.219 | 4 (elm) | 0 | 0 of 255 | `doc/runs/slicer_tt.txt`, df613bf |
| ss_hot | 58.41 | 58.16 | 1.880 | 2.125 | 8 (maple) | 0 | 3 of 186 | `doc/runs/slicer_ss_hot.txt`, df613bf |
| ss_cold | 58.41 | 58.16 | 1.880 | 2.219 | 8 (maple) | 0 | 0 of 255 | `doc/runs/slicer_ss_cold.txt`, df613bf |
| ff_cold | 64.59 | 64.34 | 2.086 | 2.375 | 15 (willow) | 0 | 0 of 255 | `doc/runs/slicer_ff_cold.txt`, df613bf |

The worst seed is given by its number in the mismatch table (`bench/mismatch/offsets.txt`) and its name. The trim step is taken at the calibration common mode. At ss_hot the two common modes lie within 1 mV, so only the calibration common mode was measured there.

The same bench calibrates the four data and edge slicers on the summer in calibration, with the IIR tap held, as offset calibration does it at IIR weight 0 and 63 of each sign, with the input-pair offsets of seed 3 (cedar) on the CTLE, summer, both taps and the slicers, and a fixed 30 mV offset on the IIR tap's steering pair, for which the table has no column. The tap's own offset is the summer output at full weight less that at weight 0, from the operating points of the passes. The steering error is the largest change of that held offset when the steering offset goes from 0 to +30 or -30 mV. The trip-point shift is that of each slicer from weight 0 to full weight at its weight-0 trim, less the tap's own offset, and the search resolves trip points to 0.5 mV.

| Corner | Saturated trims of 12 | IIR tap's own offset at +63 and -63 (mV, schematic) | Trip-point shift less the tap's offset, worst (mV, schematic) | Residual offset at the full-weight trims, worst of four slicers (mV, schematic) | Steering error (mV, schematic) | Record |
|---|---|---|---|---|---|---|
| Limit | 0 (project) | | 1 or less (project) | 12 or less (project) | 2 or less (project) | |
| tt | 0 | 7.54, 7.54 | 0.25 | 1.25 | 1.62 | `doc/runs/slicer_tt.txt`, df613bf |
| ss_hot | 0 | 7.23, 7.23 | 0.25 | 1.75 | 1.64 | `doc/runs/slicer_ss_hot.txt`, df613bf |
| ss_cold | 0 | 8.37, 8.37 | 0.25 | 2.25 | 1.89 | `doc/runs/slicer_ss_cold.txt`, df613bf |
| ff_cold | 0 | 7.76, 7.76 | 0.25 | 1.25 | 1.63 | `doc/runs/slicer_ff_cold.txt`, df613bf |

### Error slicer threshold

The error slicer bench sweeps every threshold code without mismatch, at the summer's common mode in run, with `ck_err` from a copy of its `clkbuf` driver at the shortest high time in the clock records. The full scale is the trip point at code 63 and at code -63, the smaller magnitude. The step is the slope of a line fitted to all 127 codes, and the settling time runs from a code step (0 to 32, then 32 to 16) until the gate difference stays within half an LSB, with `ck_err` at 1 GHz.

| Corner | Full scale (mV, schematic) | Step (mV a code, schematic) | Worst DNL (LSB, schematic) | Settling (ns, schematic) | Record |
|---|---|---|---|---|---|
| Limit | 180 or more (project) | | | 8 or less (project) | |
| tt | 207.3 | 3.285 | 0.014 | 3.21 | `doc/runs/err_slicer_tt.txt`, df613bf |
| ss_hot | 198.6 | 3.148 | 0.047 | 4.45 | `doc/runs/err_slicer_ss_hot.txt`, df613bf |
| ss_cold | 193.8 | 3.072 | 0.037 | 4.44 | `doc/runs/err_slicer_ss_cold.txt`, df613bf |
| ff_cold | 214.8 | 3.397 | 0.031 | 2.19 | `doc/runs/err_slicer_ff_cold.txt`, df613bf |

The error slicer's own offset is not trimmed, so the logic must find the code of its zero trip, which lies within about 10 codes of code 0 for the offsets of the mismatch table (up to 31.3 mV). The lane and model records above ran on the earlier threshold DAC, with about 1.9 mV a code at ss.

### Summer and taps

The summer bench drives the summer and both taps from the bias, termination and CTLE of the lane. The IIR time constant at code 0 is the longest of weights 8, 31 and 63, and at code 15 the shortest. The IIR tap's full scale is taken at code 0. The fit error compares the IIR tail with one exponential from half a UI after d, at codes 0 and 15 and weights 8, 31 and 63.

| Corner | DT tap at full scale (mVd, schematic) | IIR tap at full scale (mVd, schematic) | IIR tau, code 0 (UI, schematic) | IIR tau, code 15 (UI, schematic) | IIR fit error, worst (%, schematic) | Summer common mode, lowest and highest (V, schematic) | Summer gain (schematic) | Record |
|---|---|---|---|---|---|---|---|---|
| Limit | 60 or more | 60 or more | 1.0 or less | 4.0 or more | 3 or less (project) | 0.45 to 0.55 (project) | | |
| tt | 85.05 | 80.86 | 0.500 | 6.779 | 1.80 | 0.4987, 0.5010 | 1.067 | `doc/runs/summer_tt.txt`, df613bf |
| ss_hot | 77.21 | 70.56 | 0.652 | 9.641 | 2.67 | 0.4743, 0.4749 | 0.864 | `doc/runs/summer_ss_hot.txt`, df613bf |
| ss_cold | 82.70 | 87.73 | 0.698 | 9.748 | 2.54 | 0.4761, 0.4795 | 1.193 | `doc/runs/summer_ss_cold.txt`, df613bf |
| ff_cold | 89.87 | 88.10 | 0.366 | 4.383 | 1.03 | 0.5257, 0.5282 | 1.241 | `doc/runs/summer_ff_cold.txt`, df613bf |

### DFE loop timing

The dfe bench closes the loop through the summer, both taps, both data slicers and `dfe_sel`, with the wire loads of `rx_lane`, the DT tap at its end code 63 and the IIR tap at weight 0. Its clocks come from the real `vco`, `idac`, `cp` and `clkbuf` with the bias block, at the band that the lane trained and the fine code at which this bench's ring runs at 4 GHz, as a locked lane's does. The demux, `bbpd`, `clkdiv` and the slicers that the decks leave out load the clocks as capacitors, measured at tt on the schematic. The bench times the DT tap's step at the summer output from the even `ck0` edge to the last crossing of 90% and 98% of its value, taking the step as the difference from a run at DT weight 0, and finds the data slicer's set-up time, to 1 ps, from an input step swept against the clock edge. The margin is the time from the even `ck0` edge to the next `ck180` edge less the set-up time and the settling time. A negative set-up time means that the input can still change that long after the edge.

| Corner | Ring band, fine | Even `ck0` edge to next `ck180` edge (ps, schematic) | `ck0` duty (%, schematic) | DT step settled to 90% (ps, schematic) | DT step settled to 98% (ps, schematic) | Data slicer set-up (ps, schematic) | Margin to 90% (ps, schematic) | Margin to 98% (ps, schematic) | Clock edge to `d` (ps, schematic) | Record |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | | | | | | | | 59 or more (project) | | |
| tt | 19, 106 | 124.56 | 50.28 | 41.96 | 44.67 | 1 | 81.60 | 78.89 | 30.86 | `doc/runs/dfe_tt.txt`, e9a4224 |
| ss_hot | 28, 153 | 123.83 | 49.55 | 59.05 | 63.66 | 1 | 63.79 | 59.17 | 44.79 | `doc/runs/dfe_ss_hot.txt`, e9a4224 |
| ss_cold | 27, 133 | 123.85 | 49.81 | 49.59 | 52.39 | -1 | 75.27 | 72.46 | 37.89 | `doc/runs/dfe_ss_cold.txt`, e9a4224 |
| ff_cold | 5, 125 | 125.26 | 50.75 | 31.67 | 33.46 | 2 | 91.59 | 89.80 | 22.26 | `doc/runs/dfe_ff_cold.txt`, e9a4224 |

The bench's ring ran at half periods of 125.14, 124.97, 124.97 and 125.39 ps, within 0.32% of a locked lane's 125 ps. At the lane's own trained fine codes the ring of this bench runs 0.3 to 0.4% fast, because no loop locks it and its loads are not exactly the lane's, and the margin at ss_hot was 58.78 ps (`doc/runs/dfe_CORNER_lane_codes.txt`, 411eb9f, [Ring frequency of the dfe bench at the lane's codes](notes/dfe-bench-ring-frequency.md)).

The project's row `dfe_tap_margin` holds the margin to 98% at 59 ps, about what the re-sized `dfe_sel` keeps at ss_hot, so a change that slows the loop there fails it.

### VCO

The VCO bench runs the ring, fine DAC, charge pump and clock buffer at every band. Drift room is the least number of fine codes left when lock taken at one temperature extreme, with the band held, is carried to the other, at 0.665 and 0.735 V. Its row covers ss_hot, ss_cold and ff_cold, and the bench runs no drift deck at tt.

| Corner | Nearest band to 4 GHz, fine at mid-scale | Its frequency (GHz, schematic) | Band error (%, schematic) | Least overlap of adjacent bands (%, schematic) | Least fine range (%, schematic) | Largest band step (%, schematic) | Fine range over band step (schematic) | Drift room (fine codes, schematic) | Record |
|---|---|---|---|---|---|---|---|---|---|
| Limit | | | 2 or less | 0 or more | | | 1.3 or more (project) | 0 or more (project) | |
| tt | 19 | 4.038 | 0.958 | 11.9 | 15.3 | 3.10 | 4.95 | not run | `doc/runs/vco_tt.txt`, 34f7145 |
| ss_hot | 29 | 4.058 | 1.439 | 7.69 | 10.9 | 3.18 | 3.41 | 34.8 | `doc/runs/vco_ss_hot.txt`, 34f7145 |
| ss_cold | 27 | 3.974 | 0.652 | 10.1 | 13.7 | 3.40 | 4.03 | 1.6 | `doc/runs/vco_ss_cold.txt`, 34f7145 |
| ff_cold | 5 | 3.984 | 0.398 | 15.8 | 19.6 | 2.87 | 6.81 | 77.1 | `doc/runs/vco_ff_cold.txt`, 34f7145 |

The bench runs fine codes 0 and 255 in every band and fine code 128 in the bands around 4 GHz, and the largest band step is the larger of the steps at fine codes 0 and 255 (`bench/vco/README.md`). Against the earlier bench, which took the step at fine code 128, the band step rose by 0.02 to 0.11 points and every other figure stayed within its resolution ([VCO bench CPU](notes/vco-bench-cpu.md)). The record at tt ends with exit status 1, because it prints no drift room.

The drift room at ss_cold is thin. A lock at -40 C and 0.665 V in band 27 at fine code 141 needs fine code 253.4 at 125 C, which leaves 1.6 codes to the top of the fine range ([VCO drift after lock](notes/vco-drift-after-lock.md)). The row is met, but it covers only the position in the band where 4 GHz falls at each corner. A lock elsewhere in the band can leave less room, and no bench prints the worst position yet (pending as `vco_drift_worst_position`).

### Demux

The demux testbench drives `demux` alone from ideal clocks at 50% and at 67.5% duty. At 67.5%, the duty that the old clock buffer reached at ff, 0.735 V and 125 C, `ck0` and `ck180` are both high for 2 x 43.75 ps a period. The pattern holds isolated zeros and ones (010 and 101) in every sample stream and in the error bit, and each output bit of seven words is read early and late in its word, 238 reads in all. `make demux-duty` runs it at the four corners, outside CI.

| Corner | Duty (%) | Failed reads (schematic) | Latest output change after `clk1g` (ps, schematic) | Power (uW, schematic) | Record |
|---|---|---|---|---|---|
| Limit | | 0 (project) | | | |
| tt | 50 | 0 of 238 | 20 | 67.4 | `doc/runs/demux_tt_duty50.txt`, 889e97b |
| tt | 67.5 | 0 of 238 | 20 | 67.4 | `doc/runs/demux_tt_duty67p5.txt`, 889e97b |
| ss_hot | 50 | 0 of 238 | 27 | 65.5 | `doc/runs/demux_ss_hot_duty50.txt`, 889e97b |
| ss_hot | 67.5 | 0 of 238 | 27 | 65.6 | `doc/runs/demux_ss_hot_duty67p5.txt`, 889e97b |
| ss_cold | 50 | 0 of 238 | 25 | 58.4 | `doc/runs/demux_ss_cold_duty50.txt`, 889e97b |
| ss_cold | 67.5 | 0 of 238 | 25 | 58.5 | `doc/runs/demux_ss_cold_duty67p5.txt`, 889e97b |
| ff_cold | 50 | 0 of 238 | 16 | 74.3 | `doc/runs/demux_ff_cold_duty50.txt`, 889e97b |
| ff_cold | 67.5 | 0 of 238 | 16 | 74.4 | `doc/runs/demux_ff_cold_duty67p5.txt`, 889e97b |
| ff_cold, old demux | 50 | 0 of 238 | 23 | 45.2 | `doc/runs/demux_ff_cold_duty50_old.txt`, dc30ce4 |
| ff_cold, old demux | 67.5 | 48 of 238 | 23 | 67.9 | `doc/runs/demux_ff_cold_duty67p5_old.txt`, dc30ce4 |

The old demux, whose flops took their complement clocks from the opposite phase, fails at ff_cold only when the clocks overlap, and it was not run at the other corners. The new one draws more power because of its 42 local inverters and the dummies that balance their load on the clocks.

### Clock path

The clock bench runs the real `bias`, `vco`, `idac`, `clkbuf`, `clkdiv` and `demux` at the codes that the lane trained at its corner. The slicers, `err_slicer`, `dfe_sel` and `bbpd` stand as the clock loads measured on the full deck at that corner (`bench/clock/loads.txt`), `cp` stays on transistors with its votes idle, and five PRBS7 streams, each launched on its own real clock, pass through the demux and are checked bit by bit. Duty is taken at VDD/2. The last column ran at ff, 0.735 V and 125 C, outside CI, on an estimated fine code (`make clock-hot`).

| Corner | Band, fine | Clock (GHz, schematic) | Duty, least and largest of the four clocks (%, schematic) | ck0 and ck180 both high, a period (ps, schematic) | Quadrature error (ps, schematic) | First-stage headroom (mV, schematic) | Demux errors (schematic) | Record |
|---|---|---|---|---|---|---|---|---|
| Limit | | | 47 to 53 (project) | | | | 0 (project) | |
| tt | 19, 113 | 4.002 | 50.12, 50.38 | 1.25 | 0.53 | 116.5 | 0 of 74 bits | `doc/runs/clock_tt.txt`, e8a0d42 |
| ss_hot | 28, 161 | 3.999 | 49.40, 49.66 | 0 | 0.72 | 168.6 | 0 of 74 bits | `doc/runs/clock_ss_hot.txt`, 7d12e1d |
| ss_cold | 27, 140 | 3.998 | 49.60, 49.78 | 0.0005 | 0.34 | 118.3 | 0 of 74 bits | `doc/runs/clock_ss_cold.txt`, 7d12e1d |
| ff_cold | 5, 133 | 3.999 | 50.59, 50.85 | 3.61 | 0.45 | 88.8 | 0 of 74 bits | `doc/runs/clock_ff_cold.txt`, e8a0d42 |
| ff, 0.735 V, 125 C | 5, 101 | 4.008 | 50.68, 50.93 | 4.00 | 0.46 | 120.1 | 0 of 74 bits | `doc/runs/clock_ff_hot.txt`, 0403480 |

Every record comes from the 6.75 ns run with 6 checked words, whose error stream is checked from its generator's known state. The 12.9 ns run with 12 words before it checked 169 bits, and its figures at the four corners were within 0.018 points of duty, 0.074 ps of overlap and 0.038 ps of quadrature error of these. With every load block on transistors (`doc/runs/clock_CORNER_full.txt`, f826c83) the duty at tt and ff_cold was within 0.11 points of the 13.2 ns records, the overlap within 0.46 ps and the quadrature error within 0.14 ps. The DFE loop timing has not been run at ff, 0.735 V and 125 C.

### Bias

The bias bench starts the bias loop from a supply ramp and from the state with every tail off, and holds both to the same `vbn`.

| Corner | Start-up (ns, schematic) | Tail current a fin times rscale (uA, schematic) | Tail current a fin (uA, schematic) | `vbc` current a fin (uA, schematic) | `vbn` after a ramp less `vbn` from zero current (mV, schematic) | Record |
|---|---|---|---|---|---|---|
| Limit | 1000 or less (project) | 9 to 11 (project) | | 4.5 to 5.5 (project) | -1 to 1 (project) | |
| tt | 200.5 | 9.903 | 9.903 | 4.666 | 0.000 | `doc/runs/bias_tt.txt`, 61ae43f |
| ss_hot | 345.5 | 9.671 | 8.059 | 4.622 | 0.000 | `doc/runs/bias_ss_hot.txt`, 61ae43f |
| ss_cold | 254.5 | 9.815 | 8.179 | 4.637 | 0.000 | `doc/runs/bias_ss_cold.txt`, 61ae43f |
| ff_cold | 140.5 | 10.14 | 12.68 | 4.673 | 0.000 | `doc/runs/bias_ff_cold.txt`, 61ae43f |

### Training logic

The logic bench runs the reset test in Icarus, the module testbenches in Verilator and Icarus, and the closed loop of `rx_ctrl` on a model lane made from stated equations. Its figures come from logic simulation at no transistor corner, and the sign-off tool files them under tt.

| Corner | Unknown outputs after reset | Module testbench failures | Closed-loop failures | Record |
|---|---|---|---|---|
| Limit | 0 | 0 | 0 | |
| tt | 0 | 0 | 0 | `doc/runs/logic_tt.txt`, 7b3eeb8 |

The record does not print the number of checks. Its log, described in [Training logic, Verification](logic.md#verification), counted 435 module checks and 76 closed-loop checks.

### Eye-margin monitor

`make margin-scan` trains the model of tt from the transistor decks of that corner as the lane bench does, brings the logic up on the 18 dB channel from band 0 with 1 mV rms of slicer noise and 0.01 UI rms of random jitter, and commands one sweep 2 us after lock. The model records the summer at every error-slicer instant of the sweep, noise-free, and its own eye at those instants is compared with the edges that the logic reports. The sweep took 34.8 us and made no bit error in 278 592 bits (model, `doc/runs/margin_tt.txt`, commit b98f6ee, 463 CPU s with the training).

| Figure at tt, 18 dB channel | Monitor (model) | Model's own eye at the error-slicer instants (model) |
|---|---|---|
| Upper inner edge (codes from the zero) | 24 | 25 |
| Lower inner edge (codes from the zero) | -24 | -24 |
| Upper and lower edge at 3.349 mV a code (mV) | 80.4, -80.4 | 83.7, -80.4 |
| Lowest +1 and highest -1 sample at the summer (mV) | | 83.4, -83.6 |
| Error samples in the sweep | 34 824 | 34 824 |

The threshold step here is the one that the model's trip-point deck measures in the lane netlist (3.349 mV a code), 2% above the error slicer bench's 3.285 mV at tt. The error slicer's offset was +5.94 mV and its zero -2 codes. The monitor's upper edge lies one code inside the model's, which the 1 mV rms of slicer noise on the worst +1 samples accounts for.

![Eye-margin scan at tt on the 18 dB channel, model, margin_tt.txt](margin_scan.png)

The closed-loop bench of the logic runs the same sweep on a model lane made from stated equations on both channels and holds each edge within 2 codes of the model's eye (see [Training logic, Closed-loop bench](logic.md#closed-loop-bench)).

`make monitor-lane` then runs the lane bench at tt with the error threshold at the port codes of those edges (22 and -26, the edges plus the zero), one code outside them (23 and -27) and one code further in (21 and -25), and counts the error slicer's hits of each level at the demux output over the 136 compared bits. The codes are otherwise the ones that the lane bench trains at tt. The error slicer sees one bit in eight, so each run holds 17 error samples, 8 of +1 and 9 of -1, always at the same positions of the PRBS7.

| Port code | Against the monitor's edge | +1 samples below the threshold (schematic) | -1 samples above it (schematic) | Record |
|---|---|---|---|---|
| 23 | one code outside the upper edge | 0 of 8 | 0 of 9 | `doc/runs/lane_tt_margin_upper_out.txt`, 8b5f1f7 |
| 22 | at the upper edge | no figure, the probe found no operating point | | `doc/runs/lane_tt_margin_upper_in.txt`, 8b5f1f7 |
| -26 | at the lower edge | 0 of 8 | 0 of 9 | `doc/runs/lane_tt_margin_lower_in.txt`, 8b5f1f7 |
| -27 | one code outside the lower edge | 0 of 8 | 0 of 9 | `doc/runs/lane_tt_margin_lower_out.txt`, 8b5f1f7 |
| 21 | one code inside the upper edge | 0 of 8 | 0 of 9 | `doc/runs/lane_tt_margin_upper_in2.txt`, 401525b |
| -25 | one code inside the lower edge | 0 of 8 | 0 of 9 | `doc/runs/lane_tt_margin_lower_in2.txt`, 401525b |
Every run that reached the lane deck made 0 errors in 136 bits with an eye of 157.2 mVppd, as the plain lane record at tt does. No run showed a hit, outside the edges either. The 17 positions that the lane samples do not hold the patterns that set the model's edges, so a run of 136 bits can show only that no sample crosses inside the edges, not where the edges are. To meet the edge from outside, the lane would have to sample every PRBS7 position at the error slicer, about 1 000 bits, and that run has not been made. At code 22 the start-phase probe stopped at its first time point, while code 23 ran ([Lane probe without an operating point at one error threshold code](notes/lane-probe-operating-point-threshold-code.md)). The records on commit 8b5f1f7 that reached the deck also print the open-loop model's error-slicer eye (`model_err_*`), whose samples fall on other bits of the pattern than the lane's, so those figures are not a comparison with the lane.

### Wire loads

No block is drawn yet, so every net carries a pre-layout wire load of 0.15 fF, scaled with the other capacitors of its corner. The summer and DT feedback nets run the length of the slicer row and back to the taps, so they carry twice that (parameter `wfb`, 2 in the product). They are every local net of `summer` and `dt_tap`, and `sum_p`, `sum_n`, the data slicers' rz outputs, `d` and `db` in `rx_lane`. The design was recorded in three steps: 0.15 fF on these nets, 0.30 fF before re-sizing, and 0.30 fF with the pull-ups of `dfe_sel` at 10 fins and its pull-downs at 5. In the table each cell gives the DFE margin to 98% in ps and the lane's eye height in mVppd, both schematic, with the lane on the codes that its own closed loop trained. The full set is in [Wire loads of the summer and DT feedback nets](wireload.md).

| Step | tt | ss_hot | ss_cold | ff_cold | Records |
|---|---|---|---|---|---|
| 0.15 fF | 79.2, 157.9 | 56.5, 140.4 | 71.7, 186.8 | 91.1, no figure | `doc/runs/dfe_CORNER_before_wire1.txt` and `doc/runs/lane_CORNER_before_wire1.txt`, 130b493 |
| 0.30 fF, before re-sizing | 77.6, 156.8 | 53.8, 140.2 | 69.3, 182.9 | 90.2, no figure | `doc/runs/dfe_CORNER_before_wire2.txt` and `doc/runs/lane_CORNER_before_wire2.txt`, 130b493 |
| 0.30 fF, re-sized | 80.6, 154.7 | 59.4, 139.7 | 73.5, 182.4 | 91.7, 158.5 | `doc/runs/dfe_CORNER.txt`, 1cab9e2, and `doc/runs/lane_CORNER.txt`, 07499a8 and 02d42ef |

The dfe and lane records of the re-sized step have since been run again on the repaired clock path, so its figures are those of the versions of `doc/runs/dfe_CORNER.txt` and `doc/runs/lane_CORNER.txt` that ran on the commits named, which the project's history keeps.

Every lane in the table compared 136 bits, with no error except 16 at ff_cold in the re-sized step. At ff_cold only the re-sized step has a lane figure, because only its records carry the loads that let the transient run through. The re-sizing brings the margin at every corner back above its 0.15 fF value. On its own codes the re-sized lane's eye came out up to 4.4 mVppd below the 0.15 fF lane, because the closed loop landed on other tap codes. On the codes that the 0.15 fF run trained, held fixed with `LANE_CODES`, the re-sized lane is within 0.1 mVppd and 0.004 UI of the 0.15 fF lane at tt, ss_hot and ss_cold (schematic, `doc/runs/lane_CORNER_codes_before_wire1.txt`, d2deeef, against `doc/runs/lane_CORNER_before_wire1.txt`, 130b493, 0 errors in 136 bits each). The eye lost on retrained codes therefore comes from the training, not from the circuit.

![DFE margin to 98% and eye height against the wire-load multiplier at ss_hot, schematic](wireload_ss_hot.png)

At ss_hot the re-sized design was also run at 1 and 3 times 0.15 fF. The margin to 98% was 61.5, 59.4 and 57.0 ps and the eye height 138.9, 139.7 and 138.2 mVppd at 1, 2 and 3 times (schematic, `doc/runs/dfe_ss_hot_wire1.txt` and `doc/runs/dfe_ss_hot_wire3.txt` on 1cab9e2, `doc/runs/lane_ss_hot_wire1.txt` and `doc/runs/lane_ss_hot_wire3.txt` on d2deeef, and the re-sized records of the table at 2 times).

## Plots

- [Channel loss](channel_loss.png) shows the differential insertion loss of the 6 dB and 18 dB traces between 100 ohm source and load, pads excluded, drawn by `tools/plot_channel.py` from the S21 that `bench/channel/s21.sp` simulates on the channel schematic. No record names the run that drew it, and the channel check record `doc/runs/channel_check.txt` (commit 99b1a27) gives 6.000 and 17.998 dB at 4 GHz on the same traces, which have not changed since.
- [Eye at tt](eye_tt.png) shows the summer-output eye at tt on the 18 dB channel (schematic), drawn from the eye data of the run recorded in `doc/runs/lane_tt.txt` (commit 395a56f).
- [Eye at ss_hot](eye_ss_hot.png) shows the summer-output eye at ss_hot on the 18 dB channel (schematic), drawn from the eye data of the run recorded in `doc/runs/lane_ss_hot.txt` (commit 395a56f).
- [Eye at ss_cold](eye_ss_cold.png) shows the summer-output eye at ss_cold on the 18 dB channel (schematic), drawn from the eye data of the run recorded in `doc/runs/lane_ss_cold.txt` (commit b5299ef).
- [Eye at ff_cold](eye_ff_cold.png) shows the summer-output eye at ff_cold on the 18 dB channel (schematic), drawn from the eye data of the run recorded in `doc/runs/lane_ff_cold.txt` (commit b5299ef).
- [Eye at tt, 6 dB](eye_tt_short6db.png) shows the summer-output eye at tt on the 6 dB channel (schematic), drawn from the eye data of the run recorded in `doc/runs/lane_tt_short6db.txt` (commit 9861a51).
- [Eye at ss_hot, 6 dB](eye_ss_hot_short6db.png) shows the summer-output eye at ss_hot on the 6 dB channel (schematic), drawn from the eye data of the run recorded in `doc/runs/lane_ss_hot_short6db.txt` (commit 9861a51).
- [Eye-margin scan at tt](margin_scan.png) shows the ratio of +1 samples below the error threshold and of -1 samples above it against the threshold code at tt on the 18 dB channel (model), from the summer voltage at the error-slicer instants over one sweep, with the monitor's edges and the model's own, drawn by `tools/plot_margin_scan.py` (`make margin-scan`) from the run recorded in `doc/runs/margin_tt.txt`.
- [Wire loads at ss_hot](wireload_ss_hot.png) shows the DFE margin to 98% and the eye height at ss_hot against the wire-load multiplier of the summer and DT feedback nets, re-sized and before re-sizing (schematic), drawn by `tools/wireload_table.py` (`make wireload-table`) from the dfe and lane records listed under Wire loads.

## Not yet met

- The logic has not been through the implementation flow, so its clock period, derate, setup and hold slack and routing violations are not measured, and the flow bench is not built.
- No block is drawn, so the layout fault and every extracted figure wait for a layout.
- No transistor bench compares a slicer's trip point after the held calibration with the one under running data at full IIR weight, so the Gm offset that the hold reads (about 0.5 mV high for a 10 mV pair offset) is checked only against static operating points.
- The bench of both data slicers, `dfe_sel`, the taps and the summer at ss_cold on PRBS7, split by d[n-2], is not built.
- No row compares the search's chosen share and time constant with the best setting on the model.
- The VCO drift row covers only the position in the band where 4 GHz falls at each corner. At ss_cold that position leaves only 1.6 fine codes after heating (schematic, `doc/runs/vco_ss_cold.txt`, 34f7145), and no bench prints the room at the worst position in the band yet.
- At the crossed corners of ff, 125 C and 0.665 V, the fast-charge target sags 15 to 25 mV, so the pads settle 10 to 20 mV off, and the IIR tail's fit error is 6.56% with the passives at 0.8 and 3.49% with them at 1.2, against the project's 3%. With the passives at 1.2 the ring runs, but the VCO bench's window is too short for the slowest bands and prints no band figure.
- The eye-margin monitor has been checked against the transistor lane only at tt and only from inside its edges, with 17 error samples a run (see Eye-margin monitor under Results). At error threshold code 22 the lane's probe deck found no operating point, for a cause not yet found.
- The lane, model and VCO benches, the dfe bench at tt, the clock bench and the model fault rerun take more CPU time than planned for them. Their figures are on the sign-off pending list (`signoff/pending`).
