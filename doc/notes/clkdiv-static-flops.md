# Static flip-flops in the clock divider

The divider was first drawn with 9-transistor TSPC flip-flops. Their output stage floats at DC while the clock is low, and the operating point of the whole clock path failed while the VCO hold state was still wrong (see the note on the VCO hold state). The flip-flops were replaced by static master-slave C2MOS flip-flops with clocked-inverter feedback, so that every node has a defined DC level. The TSPC version was not retried after the hold state was fixed.

The static flip-flop is fast enough at tt. The Johnson counter runs at 4.0 GHz at tt and 5.4 GHz at ff_cold, with `en_err` settling 64 ps and 44 ps before the next rising edge of `ck0`.
