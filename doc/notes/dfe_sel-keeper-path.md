# Slow second output of the select latch

The first cut of `dfe_sel` was a ratioed SR latch: NMOS pull-downs set and reset two cross-coupled 1-fin inverters, and an inverter on each side drove `d` and `db`. At tt the output that followed the pulled-down node switched 15.5 ps after `rz`, but the other output switched 32.4 ps after `rz`.

The second output waited for the weak keeper inverter to flip the other latch node, which also carried the gate load of a large output inverter.

The latch now drives `d` and `db` straight from the pulses. Each output has a PMOS pull-up from the NOR of its two set (or reset) pulses and NMOS pull-downs from the raw pulses of the opposite polarity, with 1-fin cross-coupled inverters only as a keeper between pulses. Both outputs now switch 15 to 18 ps after `rz` at tt.
