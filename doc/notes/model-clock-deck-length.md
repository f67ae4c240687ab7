# Clock deck too short at ss_cold

The model bench at ss_cold stopped in characterisation with `meas tran tb when v(ck0)=vmid rise=4 td=2.26e-08 failed`. The clock deck measures three `ck0` periods at the end of each of its 15 states, and the last state (tracking gear, no vote) starts its measure at 22.6 ns. The transient ended at 23.7 ns, which left room for the fourth rising edge at tt but not at ss_cold, where the ring ran about 3.1 GHz in that state and the fourth edge falls at about 23.9 ns.

The transient now ends at 24.6 ns, which holds four edges down to about 2.2 GHz. The other states are unchanged, because their measures start at the same times.
