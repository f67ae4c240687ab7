#!/usr/bin/env bash
# IIR hold: steering gates high against a tail switch
set -euo pipefail

corner=${SIGNOFF_CORNER:?run through signoff sim}
: "${SIGNOFF_VDD:?}"
run=${SIGNOFF_DIR:?}
bench_name=hold_choice
source "$(cd "$(dirname "$0")/../.." && pwd)/bench/front_end.sh"
cd "$run"
echo "hold_choice: corner $corner" >&2
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

# Derive the tail-switch variant from the product's iir_tap
# Its mux selects follow sgn alone and its pull-ups are gone, and a series switch in the
# filter tail cuts the steering current while held, so f_p and f_n rise to vdd.
awk '
  $1 == ".subckt" && $2 == "iir_tap" { on = 1; sub(/ iir_tap /, " iir_tap_tail ") }
  on && ($1 == "Nhup" || $1 == "Nhun") { dropped++; next }
  on && ($1 == "Nseld_nb" || $1 == "Nselx_nb" || $1 == "Nseld_pb" || $1 == "Nselx_pb") { $3 = "vss"; tied++ }
  on && $1 == "Nftail" { print "Nftail fts vbn vss vss nmos_lvt l=20n nfin=4"; print "Nfsw ft holdb fts vss nmos_lvt l=20n nfin=8"; print "Cw_fts fts vss {0.15f*cscale}"; tail++; next }
  on { print }
  $1 == ".ends" { on = 0 }
  END { if (dropped != 2 || tied != 4 || tail != 1) { print "hold_choice: iir_tap did not have the expected devices" > "/dev/stderr"; exit 1 } }
' "$SIGNOFF_NETLIST" > tail_variant.sp

# One operating-point deck for each variant
front=$(front_end) || exit 1
for variant in product tail; do
  cell=iir_tap
  [ "$variant" = tail ] && cell=iir_tap_tail
  cat > "$variant.sp" <<DECK
* IIR hold operating points, $variant
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include tail_variant.sp
.param dvti=0

$front

* DT tap at zero weight, IIR tap at full weight
Vd d 0 {vdd}
Vdb db 0 0
Vdw dw 0 0
Vdsgn dsgn 0 0
Xdt d db dw dw dw dw dw dw dsgn sum_p sum_n vbn vdd 0 dt_tap
Viw iw 0 {vdd}
Visgn isgn 0 0
Vhold hold 0 0
Vit1 it1 0 {vdd}
Xiir d db iw iw iw iw iw iw isgn 0 it1 0 0 hold sum_p sum_n vbn vdd 0 $cell dvt={dvti}

.options gminsteps=0 rshunt=1e9
.control
set num_threads=1
$(for dv in 0 0.01; do
  echo "alterparam dvti=$dv"
  echo "reset"
  for state in d1 d0 hold; do
    case $state in
      d1) echo "alter vd dc=$SIGNOFF_VDD"; echo "alter vdb dc=0"; echo "alter vhold dc=0" ;;
      d0) echo "alter vd dc=0"; echo "alter vdb dc=$SIGNOFF_VDD"; echo "alter vhold dc=0" ;;
      hold) echo "alter vhold dc=$SIGNOFF_VDD" ;;
    esac
    echo "op"
    echo "let out = 1000*(v(sum_p) - v(sum_n))"
    echo "let fcm = 500*(v(xiir.f_p) + v(xiir.f_n))"
    echo "let scm = 500*(v(xiir.sp) + v(xiir.sn))"
    echo "let sumcm = 500*(v(sum_p) + v(sum_n))"
    echo "echo \"point $dv $state \$&out \$&fcm \$&scm \$&sumcm\""
  done
done)
.endc
.end
DECK
  ngspice -b "$variant.sp" > "$variant.log" 2>&1 || { echo "hold_choice: ngspice failed on $variant.sp" >&2; tail -20 "$variant.log" >&2; exit 1; }
  # A singular first step that source stepping then resolves is only a warning
  if grep -v -i '^warning' "$variant.log" | grep -q -i -E "aborted|timestep too small|error|stepping failed"; then
    echo "hold_choice: ngspice reported a failure on $variant.sp" >&2; exit 1
  fi
  [ "$(grep -c '^point ' "$variant.log")" = 6 ] || { echo "hold_choice: $variant.sp printed $(grep -c '^point ' "$variant.log") of 6 points" >&2; exit 1; }

  # Figures: levels in run and held, and the held offset against the mean of both d states
  awk -v name="$variant" '
    $1 == "point" { key = ($2 == 0 ? "zero" : "dvt") "_" $3; out[key] = $4; fcm[key] = $5; scm[key] = $6; sumcm[key] = $7 }
    END {
      printf "%s_f_cm_run_mv = %.2f\n", name, fcm["zero_d1"]
      printf "%s_f_cm_hold_mv = %.2f\n", name, fcm["zero_hold"]
      printf "%s_gm_source_cm_run_mv = %.2f\n", name, scm["zero_d1"]
      printf "%s_gm_source_cm_hold_mv = %.2f\n", name, scm["zero_hold"]
      printf "%s_summer_cm_run_mv = %.2f\n", name, sumcm["zero_d1"]
      printf "%s_summer_cm_hold_mv = %.2f\n", name, sumcm["zero_hold"]
      printf "%s_hold_output_no_offset_mv = %.4f\n", name, out["zero_hold"]
      mid = (out["dvt_d1"] + out["dvt_d0"]) / 2
      printf "%s_offset_run_mid_mv = %.3f\n", name, mid - (out["zero_d1"] + out["zero_d0"]) / 2
      printf "%s_offset_hold_mv = %.3f\n", name, out["dvt_hold"] - out["zero_hold"]
      printf "%s_hold_error_mv = %.3f\n", name, out["dvt_hold"] - out["zero_hold"] - mid + (out["zero_d1"] + out["zero_d0"]) / 2
    }' "$variant.log"
done
echo "hold_choice_dvt_mv = 10"
