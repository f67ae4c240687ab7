#!/usr/bin/env bash
# Bias start-up bench
set -euo pipefail

corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
run=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
cd "$run"

# write one deck per start
# The ramp start brings vdd up in 100 ns with iref already flowing. The zero start holds
# the supply and begins with every tail off (vbn at 0 V, replica and mirror nodes at vdd),
# which is the state a start-up path would have to leave.
deck() {
  local name=$1 start=$2 options=$3
  cat > "$name.sp" <<DECK
bias start from $name
.include $header
.include $netlist

Vbench vbench 0 {vdd}
$start
Iref vbench iref 20u
Cref iref 0 100f
Xbias iref vbn vbc vdd 0 bias

* probe tails at a CTLE tail's rest voltage and vbc sources at 0.2 V
Vt15 t15 0 0.15
Vc20 c20 0 0.20
Ntail t15 vbn 0 0 nmos_lvt l=20n nfin=1
Ncopy c20 vbc 0 0 nmos_lvt l=20n nfin=1

.control
set num_threads=1
tran 1n 3u $options
meas tran vbn_end find v(vbn) at=2.9u
meas tran itail find i(Vt15) at=2.9u
meas tran icopy find i(Vc20) at=2.9u
let tail_ua = -itail*1e6
let vbc_ua = -icopy*1e6
let tail_ua_rscale = tail_ua*@r.xbias.rrep[resistance]/4000
echo "${name}_vbn_v = \$&vbn_end"
echo "${name}_tail_ua_per_fin = \$&tail_ua"
echo "${name}_vbc_ua_per_fin = \$&vbc_ua"
echo "${name}_tail_ua_rscale = \$&tail_ua_rscale"
set wr_singlescale
wrdata $name.txt v(vbn)
.endc
.end
DECK
}

deck ramp "Vdd vdd 0 PWL(0 0 100n {vdd})" ""
deck zero "Vdd vdd 0 {vdd}
.ic v(vbn)=0 v(xbias.x)={vdd} v(xbias.y)={vdd} v(xbias.mir)={vdd} v(xbias.ot)=0" "uic"

# simulate both starts
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
for name in ramp zero; do
  echo "bias: $name start at $corner" >&2
  ngspice -b "$name.sp" > "$name.log" 2>&1 || { echo "bias: ngspice failed on $name" >&2; tail -20 "$name.log" >&2; exit 1; }
  if grep -q -i -E "aborted|timestep too small|singular matrix|error|failed" "$name.log"; then
    echo "bias: ngspice reported a failure in $name" >&2; grep -i -E "aborted|too small|singular|error|failed" "$name.log" | head >&2; exit 1
  fi
  for figure in vbn_v tail_ua_per_fin vbc_ua_per_fin tail_ua_rscale; do
    grep -q -E "^${name}_${figure} = -?[0-9]" "$name.log" || { echo "bias: ${name}_${figure} not measured" >&2; exit 1; }
  done

  # time from t = 0 until vbn stays within 1% of its end value
  [ -s "$name.txt" ] || { echo "bias: no waveform from $name" >&2; exit 1; }
  awk -v name="$name" 'NF == 2 { t[n] = $1; v[n] = $2; n++ }
    END {
      if (n < 10) exit 1
      last = v[n - 1]; settle = 0
      for (i = 0; i < n; i++) if (v[i] < 0.99 * last || v[i] > 1.01 * last) settle = t[i + 1]
      if (settle >= t[n - 1] * 0.9) exit 1
      printf "%s_start_ns = %.2f\n", name, settle * 1e9
    }' "$name.txt" >> "$name.log" || { echo "bias: vbn did not settle in the $name start" >&2; exit 1; }
done

# report, with the two starts compared
grep -h -E "^(ramp|zero)_[a-z_]+ = " ramp.log zero.log
awk '$2 == "=" { value[$1] = $3 }
  END {
    printf "start_vbn_difference_mv = %.3f\n", (value["ramp_vbn_v"] - value["zero_vbn_v"]) * 1000
    printf "bias_start_ns = %.2f\n", (value["ramp_start_ns"] > value["zero_start_ns"] ? value["ramp_start_ns"] : value["zero_start_ns"])
  }' ramp.log zero.log
