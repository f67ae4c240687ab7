# Singular matrix at the VCO current inputs

With ideal current sinks on `ifine` and `iprop`, ngspice reports a singular matrix at those nodes (and at the internal base mirror) during gmin stepping after every `alter`. The run continues, but the warning reads as an abort in the run script.

The diode-connected PMOS inputs carry no current at some stepping points, which leaves the node floating. The testbenches now step the currents with PWL sources inside one transient instead of rerunning the operating point, and set `rshunt=1e9`, which costs well under 1 nA on any node.
