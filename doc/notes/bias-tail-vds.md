# Tail current depends on Vds

An `nmos_lvt` tail fin at the `vbn` bias sinks 9.0 uA at 0.12 V of Vds and 10.8 uA at 0.2 V at tt. The intrinsic gain of a 20 nm fin at 10 uA is only about 8 at these drain voltages, so no single gate voltage gives 10 uA over the whole range of Vds.

The replica tail in `bias` is therefore held at the Vds of a CTLE tail at rest (about 0.15 V) by the diode-connected cascode `Ncas`, whose gate sits on the replica resistor's node. The first cut used 8 fins for `Ncas`, which put the replica at 0.21 V and the tails at 0.15 V 6% short of their current. With 4 fins the replica sits at 0.148 V.

Blocks whose tails rest well away from 0.15 V see a current error of about 1% for every 6 mV of difference.
