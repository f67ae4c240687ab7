# Front-end step variable not seen under signoff

The first model bench with a maximum step for each channel stopped on the 18 dB front end with `Error: front_end_max_step: no such variable.` The step was set by a `set` line that `characterize.sh` appended to the deck folder's `.spiceinit`. The same folder, run by hand with `ngspice -b` from the shell, read the variable and ran.

## Cause

Under `signoff sim` the control block did not see the variable from the folder's `.spiceinit`, although the kit's model library still loaded. This was not traced further.

## Fix

`characterize.sh` now writes the step into the channel's netlist (`channel.spice`) as `.csparam front_end_max_step`, and `frontend.sp` reads it with `$&front_end_max_step`. A deck that lacks it stops with an ngspice error, which `check_deck` reports.
