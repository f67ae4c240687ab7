# Fast charge through the termination was too slow

The first fast-charge path was a copy of the common-mode replica scaled up 200 times (4 mA) and switched onto `vcm` by `chg`. From empty coupling capacitors the pad common mode was still 34 mV short of the replica after 100 us at tt.

Two things caused it. The copy's output resistance (1/gm of the diode plus its scaled degeneration resistor, about 60 ohm) sat in series with the two terminations in parallel (25 ohm) and the source (25 ohm), which gave a time constant of about 20 us on 200 nF. The copy also settled 34 mV low because its degeneration resistor had not been rescaled when the replica was trimmed.

The fix is a small buffer that is enabled by `chg`. A second replica (`vtgt`) sets the target, and an OTA compares `vcm` with it and drives one pmos on each pad, so the termination is out of the charging path and only the source resistance remains. A 100 uA sink on each pad keeps the drivers in their linear range as the error closes. At tt the pad common mode is within 5 mV of the target 18 us after power-up.
