#!/usr/bin/env bash
# Front-end deck readers on good and bad inputs
set -uo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/front-end-check}
cases=tests/cases/front_end
rm -rf "$out"
mkdir -p "$out"
failed=0
bench_name=check
source bench/front_end.sh

# Expect a command to exit non-zero and to say why
expect_fail() {
  local name=$1 pattern=$2
  shift 2
  echo "front-end-check: $name"
  if (eval "$@") > "$out/$name.log" 2>&1; then
    echo "front-end-check: $name exited 0" >&2; failed=$((failed + 1)); return
  fi
  grep -q -- "$pattern" "$out/$name.log" \
    || { echo "front-end-check: $name did not say '$pattern'" >&2; failed=$((failed + 1)); }
}

# Expect a command to print exactly this
expect_output() {
  local name=$1 expected=$2 got
  shift 2
  echo "front-end-check: $name"
  got=$(eval "$@" 2> "$out/$name.log") \
    || { echo "front-end-check: $name exited non-zero" >&2; failed=$((failed + 1)); return; }
  [ "$got" = "$expected" ] || { echo "front-end-check: $name gave '$got', not '$expected'" >&2; failed=$((failed + 1)); }
}

# map ports in the order of the subcircuit, across a continuation line
export SIGNOFF_NETLIST=$cases/netlist.sp
expect_output instance_order "Xp n1 n2 n3 vdd 0 pair" instance_line Xp pair vss=0 c=n3 a=n1 vdd=vdd b=n2
expect_output instance_plain "Xl x y vdd 0 lone" instance_line Xl lone in=x out=y vdd=vdd vss=0
expect_fail instance_unmapped "port c of pair has no net" instance_line Xp pair a=n1 b=n2 vdd=vdd vss=0
expect_fail instance_no_cell "no subcircuit triple" instance_line Xt triple a=n1
SIGNOFF_NETLIST=$cases/absent.sp expect_fail instance_no_netlist "absent.sp' is missing" instance_line Xl lone in=x out=y vdd=vdd vss=0
SIGNOFF_NETLIST= expect_fail instance_unset_netlist "netlist '' is missing" instance_line Xl lone in=x out=y vdd=vdd vss=0

# read both common modes, calibration first
expect_output cm_good "498.678 501.008" summer_cm_read "$cases/cm_good.log" "|" awk "'{ printf \"%.3f %.3f\", \$1, \$2 }'"
expect_fail cm_missing "absent.log is missing" summer_cm_read "$cases/absent.log"
expect_fail cm_garbled "garbled line: cm_run_mv = 5.0100x0e+02" summer_cm_read "$cases/cm_garbled.log"
expect_fail cm_no_run "summer common mode not measured" summer_cm_read "$cases/cm_no_run.log"
expect_fail cm_repeated "prints cm_cal_mv twice" summer_cm_read "$cases/cm_repeated.log"
expect_fail cm_error "ngspice reported a failure" summer_cm_read "$cases/cm_error.log"
expect_fail cm_out_of_range "outside 100 to 1000 mV" summer_cm_read "$cases/cm_out_of_range.log"

if [ $failed -eq 0 ]; then echo "front-end-check: pass"; else echo "front-end-check: FAIL ($failed)"; fi
exit $((failed > 0))
