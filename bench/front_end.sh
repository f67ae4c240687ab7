# Front end and summer common mode

# The sourcing bench names itself in bench_name for the messages below.
: "${bench_name:=bench}"

# Instance line from the subcircuit's own port list, so a port added
# before vdd vss fails loudly unless it is mapped here.
# Arguments: the instance name, the cell and a port=net pair for every port.
instance_line() {
  local name=$1 cell=$2 netlist=${SIGNOFF_NETLIST:-} ports port net pair line=""
  shift 2
  [ -n "$netlist" ] && [ -f "$netlist" ] || { echo "$bench_name: netlist '$netlist' is missing" >&2; exit 1; }
  ports=$(awk -v cell="$cell" '
    tolower($1) == ".subckt" && $2 == cell { on = 1; for (i = 3; i <= NF; i++) { if ($i ~ /^params:/ || $i ~ /=/) { on = 0; break } printf "%s ", $i } next }
    on && $1 == "+" { for (i = 2; i <= NF; i++) { if ($i ~ /^params:/ || $i ~ /=/) { on = 0; break } printf "%s ", $i } next }
    { on = 0 }' "$netlist")
  [ -n "$ports" ] || { echo "$bench_name: no subcircuit $cell in the netlist" >&2; exit 1; }
  for port in $ports; do
    net=""
    for pair in "$@"; do
      [ "${pair%%=*}" = "$port" ] && net=${pair#*=}
    done
    [ -n "$net" ] || { echo "$bench_name: port $port of $cell has no net in the bench" >&2; exit 1; }
    line="$line $net"
  done
  echo "$name$line $cell"
}

# Supply, bias, pads on the termination with the cal switches on, CTLE and summer
# Arguments: instance parameters of the CTLE and of the summer, if any.
front_end() {
  local ctle_params=${1:-} summer_params=${2:-} bias term ctle summer
  bias=$(instance_line Xbias bias iref=iref vbn=vbn vbc=vbc vdd=vdd vss=0) || exit 1
  term=$(instance_line Xterm rx_term pad_p=pad_p pad_n=pad_n in_p=in_p in_n=in_n vcm=vcm cal=cal chg=chg vbn=vbn \
    vdd=vdd vss=0) || exit 1
  ctle=$(instance_line Xctle ctle in_p=in_p in_n=in_n out_p=ctle_p out_n=ctle_n vbn=vbn vdd=vdd vss=0) || exit 1
  summer=$(instance_line Xsum summer in_p=ctle_p in_n=ctle_n sum_p=sum_p sum_n=sum_n vbn=vbn vdd=vdd vss=0) || exit 1
  cat <<DECK
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f
$bias

* cal switches on, pads resting on the termination
Cpad_p pad_p 0 200f
Cpad_n pad_n 0 200f
Vcal cal 0 {vdd}
Vchg chg 0 0
$term
$ctle${ctle_params:+ $ctle_params}
$summer${summer_params:+ $summer_params}
DECK
}

# Summer common mode in calibration and in run, from one deck of two operating points
# Calibration has the cal switches on and both taps at zero weight, and run the switches
# off and both taps at full weight. Prints both figures and sets cm_cal_mv and cm_run_mv.
summer_cm() {
  local vdd=${SIGNOFF_VDD:?} front dt iir i values
  front=$(front_end) || exit 1
  dt=$(instance_line Xdt dt_tap d=d db=db w0=dw0 w1=dw1 w2=dw2 w3=dw3 w4=dw4 w5=dw5 sgn=dsgn sum_p=sum_p sum_n=sum_n \
    vbn=vbn vdd=vdd vss=0) || exit 1
  iir=$(instance_line Xiir iir_tap d=d db=db w0=iw0 w1=iw1 w2=iw2 w3=iw3 w4=iw4 w5=iw5 sgn=isgn t0=it0 t1=it1 t2=it2 \
    t3=it3 hold=0 sum_p=sum_p sum_n=sum_n vbn=vbn vdd=vdd vss=0) || exit 1
  cat > cm.sp <<DECK
* summer common mode, calibration and run
.include ${SIGNOFF_HEADER:?}
.include $SIGNOFF_NETLIST

$front

* calibration: taps at zero weight
Vd d 0 {vdd}
Vdb db 0 0
$(for i in 0 1 2 3 4 5; do echo "Vdw$i dw$i 0 0"; echo "Viw$i iw$i 0 0"; done)
Vdsgn dsgn 0 0
Visgn isgn 0 0
Vit0 it0 0 0
Vit1 it1 0 {vdd}
Vit2 it2 0 0
Vit3 it3 0 0
$dt
$iir

.options gminsteps=0 rshunt=1e9
.control
set num_threads=1
op
let cm_cal_mv = 500*(v(sum_p) + v(sum_n))
print cm_cal_mv

* run: switches off, both taps at full weight
alter vcal dc=0
$(for i in 0 1 2 3 4 5; do echo "alter vdw$i dc=$vdd"; echo "alter viw$i dc=$vdd"; done)
op
let cm_run_mv = 500*(v(sum_p) + v(sum_n))
print cm_run_mv
.endc
.end
DECK
  echo "$bench_name: summer common mode" >&2
  ngspice -b cm.sp > cm.log 2>&1 || { echo "$bench_name: ngspice failed on cm.sp" >&2; tail -20 cm.log >&2; exit 1; }
  values=$(summer_cm_read cm.log) || exit 1
  read -r cm_cal_mv cm_run_mv <<< "$values"
  awk -v c="$cm_cal_mv" -v r="$cm_run_mv" 'BEGIN { printf "summer_cm_cal_mv = %.1f\nsummer_cm_run_mv = %.1f\n", c, r }'
}

# Both common modes in mV from the log of cm.sp, calibration first
summer_cm_read() {
  local log=$1
  [ -f "$log" ] || { echo "$bench_name: $log is missing" >&2; exit 1; }
  if grep -q -i -E "aborted|timestep too small|error" "$log"; then
    echo "$bench_name: ngspice reported a failure in $log" >&2
    grep -i -E "aborted|too small|error" "$log" | head >&2
    exit 1
  fi
  awk -v bench="$bench_name" -v file="$log" '
    ($1 == "cm_cal_mv" || $1 == "cm_run_mv") && $2 == "=" {
      if (NF != 3 || $3 !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) { printf "%s: %s has a garbled line: %s\n", bench, file, $0 > "/dev/stderr"; bad = 1; exit }
      if ($1 in value) { printf "%s: %s prints %s twice\n", bench, file, $1 > "/dev/stderr"; bad = 1; exit }
      value[$1] = $3
    }
    END {
      if (bad) exit 1
      if (!("cm_cal_mv" in value) || !("cm_run_mv" in value)) { printf "%s: summer common mode not measured in %s\n", bench, file > "/dev/stderr"; exit 1 }
      if (value["cm_cal_mv"] < 100 || value["cm_cal_mv"] > 1000 || value["cm_run_mv"] < 100 || value["cm_run_mv"] > 1000) {
        printf "%s: summer common mode %s and %s mV in %s is outside 100 to 1000 mV\n", bench, value["cm_cal_mv"], value["cm_run_mv"], file > "/dev/stderr"; exit 1 }
      print value["cm_cal_mv"], value["cm_run_mv"]
    }' "$log"
}
