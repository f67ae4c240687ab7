Fast-charge target operating point
.include header.spice
.include cells.spice

* bias, termination and CTLE as in the charge testbench, pads open at DC
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref vbn vbc vdd 0 bias
Vcal cal 0 0
Vchg chg 0 0
Xterm pad_p pad_n in_p in_n vcm cal chg vbn vdd 0 rx_term
Xctle in_p in_n out_p out_n vbn vdd 0 ctle

.control
* take the target with chg low
op
let target = v(vcm)
set target_v = "$&target"
echo "vcm_target_v = $&target"

* hold chg high and compare each node with it
alter vchg dc = $&v(vdd)
op
let pad_err_mv = 1000*(v(pad_p) - $target_v)
let vcm_err_mv = 1000*(v(vcm) - $target_v)
let vtgt_err_mv = 1000*(v(xterm.vtgt) - $target_v)
let loop_offset_mv = 1000*(v(vcm) - v(xterm.vtgt))
echo "pad_err_chg_mv = $&pad_err_mv"
echo "vcm_err_chg_mv = $&vcm_err_mv"
echo "vtgt_err_chg_mv = $&vtgt_err_mv"
echo "loop_offset_chg_mv = $&loop_offset_mv"
.endc
.end
